* ----------------------------------------------------------------------------
* prim_fingers_n.spice   4-finger NMOS with end dummies
* ----------------------------------------------------------------------------
.subckt prim_fingers_n D G VSS
XM1 D G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.29 ps=1.29
XM2 D G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.29 ps=1.29
XM3 D G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.29 ps=1.29
XM4 D G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.29 ps=1.29
XDL VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.145 as=0.29 pd=1.29 ps=2.58
XDR VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.145 as=0.29 pd=1.29 ps=2.58
.ends
