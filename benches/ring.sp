ring: the opamp follower's ring after a 20 uA, 3 ns current pulse into OUT, 10 kOhm parallel 2 pF to 1.65 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=3.3
.param vcm=1.65

* supply, reference current and input
vsupply vdd 0 {vdd}
ireference vdd ibias 5u
vinp inp 0 {vcm}

* load
vmiddle middle 0 {vdd / 2}
rload out middle 10k
cload out middle 2p

* The pulse is drawn through a transconductance of 1 S from a voltage, so that the waveform carries it
* and spicetiles.measure.ring can find where it ends.
vkick kick 0 dc 0 pulse(0 20u 1n 0.1n 0.1n 3n 1)
gkick 0 out kick 0 1

xdut vdd 0 inp out out ibias opamp

.option klu

.control
* 0.05 ns steps resolve a ring up to 250 MHz. The run ends 60 ns after the pulse, long enough to fit a
* ring of damping 0.03, and reads the damping of a 200 ns run within 3 percent (R44).
let pulse = @vkick[pulse]
let stop = pulse[2] + pulse[3] + pulse[4] + pulse[5] + 60n
tran 0.05n $&stop 0 0.05n
wrdata ring.txt v(out) v(kick)
.endc

.end
