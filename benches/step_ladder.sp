step_ladder: opamp follower behind one ladder unit and the INP capacitor, stepped from code 0 to code 15 and back
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=3.3
.param high={vdd * 15 / 16}

* the ladder's unit and its INP capacitor, as the sizing gives them
.param unit_w=1.41
.param unit_l=42
.param shunt_side=22.21

* supply, reference current and the ladder's output, VREF = VDD
vsupply vdd 0 {vdd}
ireference vdd ibias 5u
vladder ladder 0 dc 0 pwl(0 0 0.1n {high} 400n {high} 400.1n 0)
xunit ladder inp 0 sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xshunt inp 0 sky130_fd_pr__cap_mim_m3_1 w={shunt_side} l={shunt_side}

* load
vmiddle middle 0 {vdd / 2}
rload out middle 10k
cload out middle 2p

xdut vdd 0 inp out out ibias opamp

.control
* final values from the operating points at code 0 and code 15
op
let high = v(vdd) * 15 / 16
let band = v(vdd) / 32
dc vladder 0 $&high $&high
let final_low = v(out)[0]
let final_high = v(out)[1]

tran 0.5n 800n
wrdata step_ladder.txt v(out)

* Each half reports the first sample after the last one outside the band, or the whole half when
* the output is still outside at its end, so that a slow design fails the row instead of voiding the run.
let half = 400n
let rising = time lt half
let falling = time ge half
let out_high = abs(v(out) - dc1.final_high) gt op1.band
let out_low = abs(v(out) - dc1.final_low) gt op1.band
let last_high = vecmax(time * out_high * rising)
let last_low = vecmax(time * out_low * falling)
let after_high = rising * (time gt last_high)
let after_low = falling * (time gt last_low)
let entry_high = vecmin(time * after_high + 2 * half * (1 - after_high))
let entry_low = vecmin(time * after_low + 2 * half * (1 - after_low))
let settle_ns = 1e9 * (entry_high - (entry_high - half) * (entry_high gt half))
let settle_fall_ns = 1e9 * (entry_low - half - (entry_low - 2 * half) * (entry_low gt 2 * half))
print settle_ns settle_fall_ns
.endc

.end
