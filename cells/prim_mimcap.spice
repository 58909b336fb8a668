* ----------------------------------------------------------------------------
* prim_mimcap.spice   MIM capacitor, met3 bottom and met4 top plate
* ----------------------------------------------------------------------------
.subckt prim_mimcap TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends
