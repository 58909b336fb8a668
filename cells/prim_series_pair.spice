* ----------------------------------------------------------------------------
* prim_series_pair.spice   M_S1 over M_S2 sharing N1
* ----------------------------------------------------------------------------
.subckt prim_series_pair X S1 N1 S2 N2 VSS
* the N1 strip is shared, so each device takes half of it
XS1 X S1 N1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XS2 N1 S2 N2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
.ends
