pair_p offset: resistively loaded pfet differential stage
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=3.3
.param vcm=1.2
.param itail=25u
.param rload=24k

* supply and loads
vsupply supply 0 {vdd}
rload1 d1 load1 {rload}
rload2 d2 load2 {rload}
vsense1 load1 0 0
vsense2 load2 0 0

* inputs
vcm cm 0 {vcm}
vstep g1 cm 0

* tail
itail supply s {itail}

xdut d1 d2 g1 cm s supply pair_p

.control
* The sweep is three operating points, at a differential input of -1 mV, 0 and +1 mV.
* The middle one gives the imbalance and the outer two give gm.
dc vstep -1m 1m 1m

let difference = i(vsense1) - i(vsense2)
let average = (i(vsense1)[1] + i(vsense2)[1]) / 2
let gm = abs(difference[2] - difference[0]) / 2m

let gm_id = gm / average
let imbalance_pct = 100 * abs(difference[1]) / average
let offset_mv = 1000 * (imbalance_pct / 100) / gm_id
print gm_id imbalance_pct offset_mv
.endc

.end
