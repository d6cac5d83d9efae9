cap_1p capacitance: AC current from TOP into BOTTOM held at 0 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* drive and sense
vdrive top 0 dc 0 ac 1
vsense bottom 0 0

xdut top bottom cap_1p

.control
* The model and the extracted parasitics are pure capacitances, so the sense current is 2 pi f C
* at any frequency. Capacitance from BOTTOM to the substrate sits across the sense source and
* carries none of it.
ac lin 1 1meg 1meg

let cap_pf = 1e12 * mag(i(vsense)) / (2 * pi * 1meg)
print cap_pf
.endc

.end
