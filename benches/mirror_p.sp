mirror_p ratio error: cascoded pfet mirror of ratios 1, 2 and 2
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=3.3
.param vc=1.1
.param vout=1.65

* supply, input current and cascode bias
vsupply supply 0 {vdd}
iin in 0 10u
vcascode vc 0 {vc}

* outputs held at mid-supply
vout1 out1 0 {vout}
vout2 out2 0 {vout}

xdut in out1 out2 vc supply mirror_p

.control
* The sweep is three operating points at 9.9, 10 and 10.1 uA. The middle one gives the ratio
* errors and the outer two the gm/Id of the mirror devices from the gate voltage at IN.
dc iin 9.9u 10.1u 0.1u

let gm_id = ln(10.1 / 9.9) / (v(in)[0] - v(in)[2])
let error1_pct = 100 * (i(vout1)[1] / 20u - 1)
let error2_pct = 100 * (i(vout2)[1] / 20u - 1)
let error_pct = max(abs(error1_pct), abs(error2_pct))
print gm_id error1_pct error2_pct error_pct
.endc

.end
