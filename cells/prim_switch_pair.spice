* ----------------------------------------------------------------------------
* prim_switch_pair.spice   matched RST and TG switch pair
* ----------------------------------------------------------------------------
.subckt prim_switch_pair VDD RST FD TG PD VSS
* the FD strip is shared, so each device takes half of it
XRST VDD RST FD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XTG FD TG PD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
.ends
