.model no_value__model.0 nmos
+ lmin = 5e-07 lmax = wmin = 4.2e-07 wmax = 1e-04

.model not_a_number__model.0 nmos
+ lmin = 5e-07 lmax = 1e-06 wmin = 4.2x-07 wmax = 1e-04

.model no_sign__model.0 nmos
+ lmin 5e-07 lmax = 1e-06 wmin = 4.2e-07 wmax = 1e-04

.model short__model.0 nmos
+ lmin = 5e-07 lmax = 1e-06 wmin = 4.2e-07
+ level = 54

.model twice__model.0 nmos
+ lmin = 5e-07 lmax = 1e-06 wmin = 4.2e-07 wmax = 1e-04
+ lmin = 6e-07

.model fraction__model.0 nmos
+ lmin = 5.0002e-07 lmax = 1e-06 wmin = 4.2e-07 wmax = 1e-04

.model inverted__model.0 nmos
+ lmin = 1e-06 lmax = 5e-07 wmin = 4.2e-07 wmax = 1e-04

.subckt short_instance d g s b
Mshort d g s
.ends short_instance
