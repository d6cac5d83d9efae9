slew: opamp follower stepped from 0.3 V to 3.0 V, 2 pF on OUT
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=3.3

* supply, reference current and input step
vsupply vdd 0 {vdd}
ireference vdd ibias 5u
vinp inp 0 pwl(0 0.3 10n 0.3 10.1n 3.0)

* load
cload out 0 2p

xdut vdd 0 inp out out ibias opamp

.control
tran 0.1n 400n

* Both pairs slew below the takeover, near 1.9 V at tt, and the NMOS pair alone above it,
* so each rate has its own window.
meas tran both_start when v(out) = 0.6 rise = 1
meas tran both_end when v(out) = 1.6 rise = 1
meas tran single_start when v(out) = 2.4 rise = 1
meas tran single_end when v(out) = 2.8 rise = 1
let slew_both_vus = 1.0 / (both_end - both_start) / 1e6
let slew_nmos_vus = 0.4 / (single_end - single_start) / 1e6
print slew_both_vus slew_nmos_vus
.endc

.end
