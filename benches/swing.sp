swing: output levels of the opamp open loop with the input overdriven each way, 10 kOhm to 1.65 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=3.3

* supply, reference current, INN at mid-supply and INP below and above it
vsupply vdd 0 {vdd}
ireference vdd ibias 5u
vinn inn 0 {vdd / 2}
vinp inp 0 {vdd / 2}

* load
vmiddle middle 0 {vdd / 2}
rload out middle 10k

xdut vdd 0 inp inn out ibias opamp

.control
* INP half a volt below INN, then half a volt above
op
let low = v(inn) - 0.5
let high = v(inn) + 0.5
dc vinp $&low $&high 1
let vol_mv = v(out)[0] * 1e3
let voh_drop_mv = (v(vdd)[1] - v(out)[1]) * 1e3
print vol_mv voh_drop_mv
.endc

.end
