loop_ladder: loop gain of the opamp follower behind the ladder's output, one res_high_po unit and the INP capacitor
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=3.3
.param vcm=1.65

* the ladder's unit and its INP capacitor, as the sizing gives them
.param unit_w=1.41
.param unit_l=42
.param shunt_side=22.21

* supply, reference current and input
vsupply vdd 0 {vdd}
ireference vdd ibias 5u
vladder ladder 0 {vcm}

* The ladder's output resistance is one unit at every code.
xunit ladder inp 0 sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xshunt inp 0 sky130_fd_pr__cap_mim_m3_1 w={shunt_side} l={shunt_side}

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
