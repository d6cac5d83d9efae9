follow_dc: the follow bench as a DC sweep of INP, run without ngbehavior=hsa to check the ramp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=3.3

* supply, reference current and input
vsupply vdd 0 {vdd}
ireference vdd ibias 5u
vinp inp 0 0

* load
vmiddle middle 0 {vdd / 2}
rload out middle 10k

xdut vdd 0 inp out out ibias opamp

.control
* INP from 0 V to VDD in 10 mV steps
op
let top = v(vdd)
let code_15 = top * 15 / 16
dc vinp 0 $&top 10m
let error = abs(v(out) - v(inp))

* tracking inside 0.15 V of either rail
let inside = (v(inp) ge 0.15) * (v(inp) le op1.top - 0.15)
let err_mv = vecmax(error * inside) * 1e3

* the two end codes of the 4-bit ladder, from a sweep that reaches code 15
let reach = vecmax(v(inp))
if reach ge op1.code_15
  meas dc error_top find error at = $&op1.code_15
  let error_bottom = error[0]
  compose ends values $&error_bottom $&error_top
  let end_mv = vecmax(ends) * 1e3
  print err_mv end_mv
else
  echo "follow: the sweep ends at $&reach V, below code 15 at $&op1.code_15 V"
end
.endc

.end
