step: dac4 stepped from code 0 to code 15 and back, VREF tied to VDD
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=3.3

* supply, reference current and the four bits driven together
vsupply vdd 0 {vdd}
ireference vdd ibias 5u
vcode code 0 dc 0 pwl(0 0 0.1n {vdd} 400n {vdd} 400.1n 0)

* load
vmiddle middle 0 {vdd / 2}
rload out middle 10k
cload out middle 2p

xdut vdd 0 vdd code code code code ibias out dac4

.control
* Code 0 comes from the transient's operating point and code 15 from an operating point of its own. Steps
* of 1 ns read the settling within 1 ns of 0.5 ns steps at ss_cold in half the time.
tran 1n 800n
set stepplot = $curplot
let top = v(vdd)[0]
dc vcode $&top $&top $&top
let final_high = v(out)
set finalplot = $curplot
setplot $stepplot
let band = top / 32
let final_low = v(out)[0]

* Each half reports the first sample after the last one outside the band, or the whole half when
* the output is still outside at its end, so that a slow design fails the row instead of voiding the run.
let half = 400n
let rising = time lt half
let falling = time ge half
let out_high = abs(v(out) - {$finalplot}.final_high) gt band
let out_low = abs(v(out) - final_low) gt band
let last_high = vecmax(time * out_high * rising)
let last_low = vecmax(time * out_low * falling)
let after_high = rising * (time gt last_high)
let after_low = falling * (time gt last_low)
let entry_high = vecmin(time * after_high + 2 * half * (1 - after_high))
let entry_low = vecmin(time * after_low + 2 * half * (1 - after_low))
let settle_ns = 1e9 * (entry_high - (entry_high - half) * (entry_high gt half))
let settle_fall_ns = 1e9 * (entry_low - half - (entry_low - 2 * half) * (entry_low gt 2 * half))

* Slew of the NMOS pair alone, above the level where the PMOS pair stops slewing beside it (R23). An
* output that never reaches the window prints 0.
let slew_low = 2.4
let slew_high = 2.8
let slew_vus = 0
if vecmax(v(out) * rising) ge slew_high
  meas tran slew_start when v(out)=$&slew_low rise=1
  meas tran slew_end when v(out)=$&slew_high rise=1
  let slew_vus = (slew_high - slew_low) / (slew_end - slew_start) / 1e6
end
print settle_ns settle_fall_ns slew_vus
wrdata step.txt v(out)
.endc

.end
