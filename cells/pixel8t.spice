* ----------------------------------------------------------------------------
* pixel8t.spice   8T voltage-domain global-shutter pixel
* ----------------------------------------------------------------------------
.subckt pixel8t RST TG PC S1 S2 SEL COL VDD VSS PD

* ============================================================================
* Photodiode, reset, transfer and FD
* ============================================================================
XD1   VSS  PD   sky130_fd_pr__diode_pw2nd_11v0 area=87.0828 perim=41.5
* stacked in two rows, so each has its own FD strip
XRST  VDD  RST  FD   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG   FD   TG   PD   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* FD alone is about 2 fF, and the charge that M_RST and M_TG leave on it as
* they open would take 0.6 V each off its level; this capacitor holds it up
XCFD  VSS  FD   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=3 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ============================================================================
* First follower and its sink
* ============================================================================
XSF1  VDD  FD   X    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.6 nf=1
+ ad=0.2175 as=0.23325 pd=1.79 ps=1.865
XPC   X    PC   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1
+ ad=0.23325 as=0.1218 pd=1.865 ps=1.42

* ============================================================================
* Sample switches and storage
* ============================================================================
XS1   X    S1   N1   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.75 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XS2   N1   S2   N2   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.75 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XC1   VSS  N1   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XC2   VSS  N2   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* ============================================================================
* Second follower and row select
* ============================================================================
XSF2  VDD  N2   Y    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.6 nf=1
+ ad=0.2175 as=0.255 pd=1.79 ps=1.865
XSEL  Y    SEL  COL  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.255 as=0.29 pd=1.865 ps=2.58
.ends
