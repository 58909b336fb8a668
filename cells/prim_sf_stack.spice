* ----------------------------------------------------------------------------
* prim_sf_stack.spice   SF1 over its PC sink
* ----------------------------------------------------------------------------
.subckt prim_sf_stack VDD FD X PC VSS
* the X strip is shared, so each device takes half of it
XSF1 VDD FD X VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.6 nf=1
+ ad=0.435 as=0.23325 pd=3.58 ps=1.865
XPC X PC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1
+ ad=0.23325 as=0.1218 pd=1.865 ps=1.42
.ends
