* ----------------------------------------------------------------------------
* prim_strap_split.spice   two met1 strap segments, split
* ----------------------------------------------------------------------------
.subckt prim_strap_split A1 A2 B1 B2
RA A1 A2 sky130_fd_pr__res_generic_m1 w=1 l=14
RB B1 B2 sky130_fd_pr__res_generic_m1 w=1 l=14
.ends
