* ----------------------------------------------------------------------------
* column_sink.inc   column load of the pixel benches
* ----------------------------------------------------------------------------
* At W/L 8/2 the sink keeps 90 % of its current down to about 0.1 V at tt,
* ss and ff over -40 C to 85 C.
ICOL    vdd    cref   0.5u
XCOLREF cref   cref   0      0    sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XSINK   col    cref   0      0    sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
