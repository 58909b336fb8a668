* ----------------------------------------------------------------------------
* prim_cap_pair.spice   mirrored C1 and C2 MOS capacitors
* ----------------------------------------------------------------------------
.subckt prim_cap_pair C1 C2 VSS
XC1 VSS C1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XC2 VSS C2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
