.subckt pair_p D1 D2 G1 G2 S B
XD1 B B B B sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1
XD2 B B B B sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1
XA1 D1 G1 S B sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1
XB1 D2 G2 S B sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1
XB2 D2 G2 S B sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1
XA2 D1 G1 S B sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1
XA3 D1 G1 S B sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1
XB3 D2 G2 S B sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1
XB4 D2 G2 S B sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1
XA4 D1 G1 S B sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1
XD3 B B B B sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1
XD4 B B B B sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1
.ends
