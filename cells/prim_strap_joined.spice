* ----------------------------------------------------------------------------
* prim_strap_joined.spice   two met1 strap segments, bridged
* ----------------------------------------------------------------------------
.subckt prim_strap_joined A1 J B2
RA A1 J sky130_fd_pr__res_generic_m1 w=1 l=14
RB J B2 sky130_fd_pr__res_generic_m1 w=1 l=14
.ends
