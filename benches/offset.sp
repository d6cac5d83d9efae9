offset: signed input offset of the opamp follower at 1.65 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=3.3
.param vcm=1.65

* supply, reference current and input
vsupply vdd 0 {vdd}
ireference vdd ibias 5u
vinp inp 0 {vcm}

xdut vdd 0 inp out out ibias opamp

.control
op
let vos_mv = (v(out) - v(inp)) * 1e3
print vos_mv
.endc

.end
