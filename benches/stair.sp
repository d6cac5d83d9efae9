stair: the 16 codes of dac4 in one transient, each read at the end of its hold, VREF tied to VDD
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=3.3

* Each code is held for 500 ns in steps of at most 10 ns, which reads every level within 0.0002 LSB of a
* 1 us hold in 2 ns steps at the four extreme corners. One transient costs one gmin stepping, where 16
* operating points would cost 16 (R48).
.param hold=500n
.param edge=1n

* supply, reference current and the code bits, B0 toggling every hold
vsupply vdd 0 {vdd}
ireference vdd ibias 5u
vb0 b0 0 pulse(0 {vdd} {hold} {edge} {edge} {hold - edge} {2 * hold})
vb1 b1 0 pulse(0 {vdd} {2 * hold} {edge} {edge} {2 * hold - edge} {4 * hold})
vb2 b2 0 pulse(0 {vdd} {4 * hold} {edge} {edge} {4 * hold - edge} {8 * hold})
vb3 b3 0 pulse(0 {vdd} {8 * hold} {edge} {edge} {8 * hold - edge} {16 * hold})

* load
vmiddle middle 0 {vdd / 2}
rload out middle 10k
cload out middle 2p

xdut vdd 0 vdd b3 b2 b1 b0 ibias out dac4

.control
* every code once
let timing = @vb0[pulse]
let hold = timing[2]
let edge = timing[3]
let stop = 16 * hold
tran 10n $&stop

* the output at the end of each hold, just before the next edge
let levels = vector(16)
let code = 0
repeat 16
  let read = (code + 1) * hold - edge
  meas tran level find v(out) at=$&read
  let levels[code] = level
  let code = code + 1
end

* INL against VREF x code / 16 and DNL from adjacent codes
let reference = v(vdd)[0]
let lsb = reference / 16
let inl_lsb = vecmax(abs(levels - lsb * vector(16))) / lsb
let steps = levels[1,15] - levels[0,14]
let dnl_lsb = vecmax(abs(steps / lsb - 1))
let monotonic = vecmin(steps gt 0)
print inl_lsb dnl_lsb monotonic

* the levels for spicetiles.measure.linearity, one row a code
set stairplot = $curplot
setplot new
let code = vector(16)
let level = {$stairplot}.levels
let reference = level * 0 + {$stairplot}.reference
setscale code
wrdata stair.txt level reference
.endc

.end
