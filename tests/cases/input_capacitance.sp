cgs of a 300 um2 input device
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option num_threads=1
vd d 0 2.0
vg g 0 1.65
is s 0 10u
vb b 0 0
xm1 d g s b sky130_fd_pr__nfet_g5v0d10v5 W=100 L=3 nf=10
vdp dp 0 1.0
vgp gp 0 1.65
isp dp2 sp 10u
vsp dp2 0 3.3
vbp bp 0 3.3
xm2 dp gp sp bp sky130_fd_pr__pfet_g5v0d10v5 W=100 L=3 nf=10
.control
op
show m.xm1.msky130_fd_pr__nfet_g5v0d10v5 : cgs cgg cgd gm id vth
show m.xm2.msky130_fd_pr__pfet_g5v0d10v5 : cgs cgg cgd gm id vth
.endc
.end
