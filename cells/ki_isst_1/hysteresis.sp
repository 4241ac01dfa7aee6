* ki_isst_1 hysteresis: switching thresholds with A and B tied

* the tied input follows a 0 to 1 control swept up and then down, and each
* sweep starts from the operating point that the last one left
xdut y in in vdd vss ki_isst_1
ein in 0 ctrl 0 {vdd}
vctrl ctrl 0 0

vdd vdd 0 {vdd}
vss vss 0 0

.control
dc vctrl 0 1 0.0005
meas dc rising_share when v(y)=0.5*v(vdd) rise=1
let rising_v = rising_share * v(vdd)[0]
print rising_v
set rising = "$&rising_v"
dc vctrl 1 0 -0.0005
meas dc falling_share when v(y)=0.5*v(vdd) fall=1
let falling_v = falling_share * v(vdd)[0]
let hysteresis_mv = 1000 * ($rising - falling_v)
print falling_v hysteresis_mv
.endc
