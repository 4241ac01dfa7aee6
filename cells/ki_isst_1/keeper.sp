* ki_isst_1 keeper margin: split core against the keeper at full strength

* Y is forced opposite the new state, so the keeper fights the core and
* the output inverter cannot help; core_b then shows the core's margin
xlow ylow vdd vdd vdd vss ki_isst_1
vylow ylow 0 0
xhigh yhigh vss vss vdd vss ki_isst_1
vyhigh yhigh 0 {vdd}

vdd vdd 0 {vdd}
vss vss 0 0

.control
op
let core_low_pct = 100 * v(xlow.core_b) / v(vdd)
let core_high_pct = 100 * v(xhigh.core_b) / v(vdd)
print core_low_pct core_high_pct
.endc
