sfstack: SF1 stack gain at the pixel bias
* ----------------------------------------------------------------------------
* sfstack.sp   source-follower stack gain over FD
* ----------------------------------------------------------------------------

* ============================================================================
* Supply and FD drive
* ============================================================================
VDD    vdd  0    {vdd}
VFD    fd   0    2.5

* ============================================================================
* PC bias
* ============================================================================
* A diode-connected copy of the PC sink sets VPC, as the array's mirror does.
IREF   vdd  vpc  0.5u
XBIAS  vpc  vpc  0    0    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ============================================================================
* Cell under test
* ============================================================================
XDUT   vdd  fd   x    vpc  0    prim_sf_stack

* ============================================================================
* Gain over the FD range
* ============================================================================
* Two sweep points give the slope of V(X) from FD 2.2 V to 2.8 V. A meas at
* the sweep's own end point can miss it by rounding, so the vectors are used.
.control
dc VFD 2.2 2.8 0.6
let gain = (v(x)[1] - v(x)[0]) / (v(fd)[1] - v(fd)[0])
print gain
.endc

.end
