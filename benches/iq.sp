iq: supply current of the opamp follower with no load, reference current included
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=3.3
.param vcm=1.65

* supply, reference current from the same supply, and input
vsupply vdd 0 {vdd}
ireference vdd ibias 5u
vinp inp 0 {vcm}

xdut vdd 0 inp out out ibias opamp

.control
op
let iq_ua = -i(vsupply) * 1e6
print iq_ua
.endc

.end
