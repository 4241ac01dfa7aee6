* ki_cel2_1 keeper margin: input stack against the keeper at full strength

* Y is forced opposite the new state, so the keeper fights the stack and
* the output inverter cannot help; state_b then shows the stack's margin
xlow ylow vdd vdd vdd vss ki_cel2_1
vylow ylow 0 0
xhigh yhigh vss vss vdd vss ki_cel2_1
vyhigh yhigh 0 {vdd}

vdd vdd 0 {vdd}
vss vss 0 0

.control
op
let state_low_pct = 100 * v(xlow.state_b) / v(vdd)
let state_high_pct = 100 * v(xhigh.state_b) / v(vdd)
print state_low_pct state_high_pct
.endc
