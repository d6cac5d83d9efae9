.subckt rising d g s b
Mrising d g s b rising__model l = {l} w = {w}
.ends rising

.model rising__model.0 nmos
* DC IV MOS Parameters
+ lmin = 5e-07 lmax = 1e-06 wmin = 4.2e-07 wmax = 1e-06
+ level = 54.0
+ rdswmin = 0.0
+ rdwmin = 0.0

.model rising__model.1 nmos
+ level = 54 lmin = 1E-6 lmax = 4E-6 wmin = 1E-6
+ wmax = 7E-6 version = 4.5

.model rising__model.2 nmos
+ lmin = 4.0e-06 lmax = 2.0e-05 wmin = 7.0e-06 wmax = 5.0e-05

.model falling__model.0 pmos
+ lmin = 4.0e-06 lmax = 2.0e-05 wmin = 7.0e-06 wmax = 5.0e-05

.model falling__model.1 pmos
+ level = 54 lmin = 1E-6 lmax = 4E-6 wmin = 1E-6
+ wmax = 7E-6 version = 4.5

.model falling__model.2 pmos
* DC IV MOS Parameters
+ lmin = 5e-07 lmax = 1e-06 wmin = 4.2e-07 wmax = 1e-06
+ rswmin = 0.0

.model esd_rising__model.0 nmos
+ lmin = 1.5e-07 lmax = 1e-04 wmin = 3.6e-07 wmax = 1e-03

.model narrow.0 nmos
+ lmin = 1e-06 lmax = 4e-06 wmin = 1e-06 wmax = 7e-06
