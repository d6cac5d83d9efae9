r2r_units ratio: 2R over R from one res_high_po unit, 1 V across each
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* drive and sense
vr ra 0 1
vr2 r2a 0 1

xdut ra 0 r2a 0 0 r2r_units

.control
op

let r_kohm = v(ra) / -i(vr) / 1000
let r2_kohm = v(r2a) / -i(vr2) / 1000
let ratio_error_pct = 100 * (r2_kohm / (2 * r_kohm) - 1)
let error_pct = abs(ratio_error_pct)
print r_kohm r2_kohm ratio_error_pct error_pct
.endc

.end
