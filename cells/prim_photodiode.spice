* ----------------------------------------------------------------------------
* prim_photodiode.spice   n+ to p-well photodiode, 8 um by 5.5 um
* ----------------------------------------------------------------------------
.subckt prim_photodiode PD VSS
XD1 VSS PD sky130_fd_pr__diode_pw2nd_11v0 area=44 perim=27
.ends
