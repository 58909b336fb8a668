* ----------------------------------------------------------------------------
* prim_moscap.spice   3 um by 3 um NMOS capacitor
* ----------------------------------------------------------------------------
.subckt prim_moscap TOP BOT
XM1 BOT TOP BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
