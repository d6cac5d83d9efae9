thd: distortion of the opamp follower, 1 kHz sine of 2.8 Vpp about 1.65 V, 10 kOhm parallel 2 pF to 1.65 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=3.3
.param amplitude=1.4
.param frequency=1k

* supply, reference current and input, the sine starting at its mean from the operating point
vsupply vdd 0 {vdd}
ireference vdd ibias 5u
vinp inp 0 dc {vdd / 2} sin({vdd / 2} {amplitude} {frequency})

* load
vmiddle middle 0 {vdd / 2}
rload out middle 10k
cload out middle 2p

xdut vdd 0 inp out out ibias opamp

.control
* lead-in of 0.1 ms, then one period. Steps of 3.2 us read the figure of 1 us steps within 0.05 dB (R44).
let frequency = @vinp[sin][2]
let amplitude = @vinp[sin][1]
let stop = 0.1m + 1 / frequency
let step = 3.2u
tran $&step $&stop 0 $&step

* harmonics 0 to 9 over the last period
set nfreqs = 10
set fourgridsize = 4000
fourier $&const.frequency v(out)

* A follower that does not follow has no meaningful distortion, so the figure is left out when the
* fundamental at the output is more than 10 percent away from the input's.
let fundamental = fourier11[1][1]
if abs(fundamental - const.amplitude) le 0.1 * const.amplitude
  let thd_db = 20 * log10(thd11 / 100)
  print thd_db
else
  echo "thd: the output's fundamental is $&fundamental V against $&const.amplitude V at the input"
end
.endc

.end
