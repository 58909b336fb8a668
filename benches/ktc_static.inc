* ----------------------------------------------------------------------------
* ktc_static.inc   pixel held in a sampling phase
* ----------------------------------------------------------------------------
* FD and PD are held at the levels that the sequence reaches just before the
* sample, and PC sits at VPC from the same mirror as in the sequence.

VDD     vdd    0      {vdd}
IPC     vdd    vpc    0.5u
XPCREF  vpc    vpc    0      0    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1
+ ad=0.23325 as=0.1218 pd=1.865 ps=1.42

VRST    rst    0      2.1
VTG     tg     0      0
VS1     s1     0      {vdd}
VS2     s2     0      {s2line}
VSEL    sel    0      0
VCOL    col    0      0
VPD     pd     0      {pdlevel}
VFD     fd     0      dc {fdlevel} ac 1

XDUT    rst tg vpc s1 s2 sel col vdd 0 pd fd x n1 n2 pixel8t_probe
