open loop: the opamp follower broken by 1 GH from OUT to INN and driven through 1 F into INN, 2 pF on OUT
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=3.3
.param vcm=1.65

* supply, reference current and input
vsupply vdd 0 {vdd}
ireference vdd ibias 5u
vinp inp 0 {vcm}

* load
cload out 0 2p

* The inductor closes the loop for the operating point and opens it above a few mHz.
lbreak out inn 1g
cbreak inn drive 1
vdrive drive 0 dc 0 ac 1

xdut vdd 0 inp inn out ibias opamp

.control
ac dec 10 1 1g
let loop = -v(out) / v(inn)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac gain_db find magnitude at = 1
meas ac ugf when magnitude = 0
meas ac phase_ugf find phase when magnitude = 0
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
print gain_db pm_deg ugf_mhz
.endc

.end
