follow: tracking of the opamp follower over the whole input range, 10 kOhm to 1.65 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=3.3

* INP ramps from 0 V to VDD in 13 ms, in steps of 10 us at most, 2.5 mV apart. A DC sweep of this amplifier
* falls back on gmin stepping at every point under ngbehavior=hsa, and the slow ramp reads the same errors
* (R34, R44).
.param ramp=13m

* supply, reference current and input
vsupply vdd 0 {vdd}
ireference vdd ibias 5u
vinp inp 0 pwl(0 0 {ramp} {vdd})

* load
vmiddle middle 0 {vdd / 2}
rload out middle 10k

xdut vdd 0 inp out out ibias opamp

.control
* INP from 0 V to VDD
let ramp = @vinp[pwl]
let stop = ramp[2]
tran 10u $&stop
let top = v(vdd)[0]
let code_15 = top * 15 / 16
let error = abs(v(out) - v(inp))

* tracking inside 0.15 V of either rail
let inside = (v(inp) ge 0.15) * (v(inp) le top - 0.15)
let err_mv = vecmax(error * inside) * 1e3

* the two end codes of the 4-bit ladder, from a ramp that covers the range
let reach = vecmax(v(inp))
if reach ge top - 0.15
  meas tran error_top find error when v(inp) = $&code_15
  let error_bottom = error[0]
  compose ends values $&error_bottom $&error_top
  let end_mv = vecmax(ends) * 1e3
  print err_mv end_mv
else
  echo "follow: the ramp ends at $&reach V, short of the range and of code 15"
end
.endc

.end
