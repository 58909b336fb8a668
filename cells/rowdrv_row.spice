* ----------------------------------------------------------------------------
* rowdrv_row.spice   six row drivers of one pixel row
* ----------------------------------------------------------------------------
.subckt rowdrv_row RSTIN TGIN PCIN S1IN S2IN SELIN RST TG PC S1 S2 SEL
+ VDD VBOOST VPC VRSTL VSSA VSSB VSSC VSUB

* ============================================================================
* RST: level shifter to VBOOST, low level VRSTL (group C)
* ============================================================================
XRSTN1 rst_inb RSTIN   VSSC   VSUB   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSTP1 rst_inb RSTIN   VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSTN2 rst_lsb RSTIN   VSSC   VSUB   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSTN3 rst_ls  rst_inb VSSC   VSUB   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* The latch PMOS are weak, so that 2000 level shifters switching at once
* draw little enough through the group's route that the input NMOS, whose
* source sits on that route, still wins.
XRSTP2 rst_lsb rst_ls  VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSTP3 rst_ls  rst_lsb VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSTP4 RST     rst_lsb VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* The pull-down onto VRSTL is a PMOS with its gate taken to 0 V, because an
* NMOS with its source at 2.1 V has almost no overdrive while VBOOST is still
* at its 3.3 V precharge. Two 3 um devices bring a 4 pF line within 10 mV of
* VRSTL in 66 ns at ss, 85 C, where a lone 4 um one took 96 ns.
XRSTP5A VRSTL  rst_ls  RST    VBOOST sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XRSTP5B VRSTL  rst_ls  RST    VBOOST sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* ============================================================================
* TG: level shifter to VBOOST (group A)
* ============================================================================
XTGN1  tg_inb  TGIN    VSSA   VSUB   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGP1  tg_inb  TGIN    VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGN2  tg_lsb  TGIN    VSSA   VSUB   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGN3  tg_ls   tg_inb  VSSA   VSUB   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGP2  tg_lsb  tg_ls   VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGP3  tg_ls   tg_lsb  VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGP4  TG      tg_lsb  VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XTGN4  TG      tg_lsb  VSSA   VSUB   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ============================================================================
* PC: NMOS pass device from VPC (group C)
* ============================================================================
XPCN1  pc_a    PCIN    VSSC   VSUB   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPCP1  pc_a    PCIN    VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCN2  pc_b    pc_a    VSSC   VSUB   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPCP2  pc_b    pc_a    VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCN3  VPC     pc_b    PC     VSUB   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPCN4  PC      pc_a    VSSC   VSUB   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ============================================================================
* S1 and S2: 0.42/1 pull-downs, so a 4 pF line falls in 100 ns or more
* ============================================================================
XS1N1  s1_a    S1IN    VSSC   VSUB   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1P1  s1_a    S1IN    VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1P2  S1      s1_a    VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1N2  S1      s1_a    VSSC   VSUB   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2N1  s2_a    S2IN    VSSB   VSUB   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2P1  s2_a    S2IN    VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2P2  S2      s2_a    VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2N2  S2      s2_a    VSSB   VSUB   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ============================================================================
* SEL (group C)
* ============================================================================
XSELN1 sel_a   SELIN   VSSC   VSUB   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSELP1 sel_a   SELIN   VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSELP2 SEL     sel_a   VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XSELN2 SEL     sel_a   VSSC   VSUB   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
