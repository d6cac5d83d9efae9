startup: the opamp follower after a supply step from 0 V, a supply dip and a current pulse into OUT, 10 kOhm parallel 2 pF to 1.65 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=3.3
.param vcm=1.65

* supply, reference current and input
vsupply vdd 0 dc {vdd} pwl(0 {vdd} 1n {vdd})
ireference vdd ibias 5u
vinp inp 0 {vcm}

* load
vmiddle middle 0 {vdd / 2}
rload out middle 10k
cload out middle 2p

* current pulse into OUT, off until the third event
ikick 0 out dc 0 pulse(0 0 0 0.1n 0.1n 3n 1)

xdut vdd 0 inp out out ibias opamp

.option klu

.control
* Every event starts at 0, and spicetiles.measure.startup judges OUT from 2.5 to 3.5 us. On the
* schematic of commit 6e7729c each event alone started the limit cycle at every point where it was seen
* with steps of 5 ns at most, and with 10 ns the dip missed it at tt and 2.0 V.
let top = @vsupply[dc]

* supply step from 0 V, every node at 0 V
alter @vsupply[pwl] = [ 0 0 1n $&top ]
tran 5n 3.5u 0 5n uic
wrdata startup_step.txt v(out) v(inp)

* supply dip to 2.0 V for 100 ns
alter @vsupply[pwl] = [ 0 $&top 1n 2.0 101n 2.0 102n $&top ]
tran 5n 3.5u 0 5n
wrdata startup_dip.txt v(out) v(inp)

* 3 mA for 3 ns into OUT
alter @vsupply[pwl] = [ 0 $&top 1n $&top ]
alter @ikick[pulse] = [ 0 3m 0 0.1n 0.1n 3n 1 ]
tran 5n 3.5u 0 5n
wrdata startup_kick.txt v(out) v(inp)
.endc

.end
