* ----------------------------------------------------------------------------
* prim_guard_ring.spice   NMOS inside its p+ guard ring
* ----------------------------------------------------------------------------
.subckt prim_guard_ring D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
