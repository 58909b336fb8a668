* ----------------------------------------------------------------------------
* prim_fingers_p.spice   4-finger PMOS with end dummies
* ----------------------------------------------------------------------------
.subckt prim_fingers_p D G VDD
XM1 D G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.29 ps=1.29
XM2 D G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.29 ps=1.29
XM3 D G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.29 ps=1.29
XM4 D G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.29 ps=1.29
XDL VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.145 as=0.29 pd=1.29 ps=2.58
XDR VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.145 as=0.29 pd=1.29 ps=2.58
.ends
