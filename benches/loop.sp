loop: loop gain of the opamp follower by a Tian probe between OUT and INN, 2 pF on OUT
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=3.3
.param vcm=1.65

* supply, reference current and input
vsupply vdd 0 {vdd}
ireference vdd ibias 5u
vinp inp 0 {vcm}

* load
cload out 0 2p

* probe: a voltage injection in series from OUT to INN and a current injection into OUT
vprobe out inn dc 0 ac 1
iprobe 0 out dc 0 ac 0

xdut vdd 0 inp inn out ibias opamp

.control
* voltage injection
ac dec 10 1 1g
let returned = v(out)

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 10 1 1g

* With the voltage run's v(OUT) and the current run's probe current toward INN, Tian's loop gain is
* (v - i) / (1 - v + i).
let loop = (ac1.returned - i(vprobe)) / (1 - ac1.returned + i(vprobe))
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
