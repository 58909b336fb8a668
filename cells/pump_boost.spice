* ----------------------------------------------------------------------------
* pump_boost.spice   RST/TG boost charge pump
* ----------------------------------------------------------------------------
* Written by licop.pump_circuit with cf_pf=10, reservoir_pf=750, stages=1.
.subckt pump_boost VDD VSS VBOOST EN CLK VREF T0 T1 T2 T3

* ============================================================================
* Enable, precharge and the well of the high side
* ============================================================================
XENIN     enb      EN       VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENIP     enb      EN       VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* WMAX follows the higher of VDD and VBOOST, so no p+ junction on
* either rail is forward biased while VBOOST rises from 0 V.
XWM1      WMAX     VBOOST   VDD      WMAX    sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XWM2      WMAX     VDD      VBOOST   WMAX    sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* both switches are off while VBOOST is near VDD, so WMAX is held by a MOS
* capacitor against the kicks of the level shifter
XWMC      VSS      WMAX     VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XELN1     en_lsb   EN       VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XELN2     en_ls    enb      VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XELP1     en_lsb   en_ls    VBOOST   WMAX    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XELP2     en_ls    en_lsb   VBOOST   WMAX    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* precharge of VBOOST to VDD while EN is low
XPRE      VBOOST   en_ls    VDD      WMAX    sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
* Divider: codes 0 to 15 from 3.7 V to 4.3 V, stop at 4.55 V
* ============================================================================
XRB       ov       VSS      VSS sky130_fd_pr__res_xhigh_po_0p35 l=173.075
XRT0      tap0     ov       VSS sky130_fd_pr__res_xhigh_po_0p35 l=10.065
XRT1      tap1     tap0     VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.72
XRT2      tap2     tap1     VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.75
XRT3      tap3     tap2     VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.785
XRT4      tap4     tap3     VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.82
XRT5      tap5     tap4     VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.855
XRT6      tap6     tap5     VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.89
XRT7      tap7     tap6     VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.93
XRT8      tap8     tap7     VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.97
XRT9      tap9     tap8     VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.01
XRT10     tap10    tap9     VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.05
XRT11     tap11    tap10    VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.09
XRT12     tap12    tap11    VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.135
XRT13     tap13    tap12    VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.18
XRT14     tap14    tap13    VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.23
XRT15     tap15    tap14    VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.275
XRTOP     VBOOST   tap15    VSS sky130_fd_pr__res_xhigh_po_0p35 l=312.16

* ============================================================================
* Trim selector: tap 15 - code onto fb
* ============================================================================
XTI0N     t0b      T0       VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTI0P     t0b      T0       VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XTI1N     t1b      T1       VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTI1P     t1b      T1       VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XTI2N     t2b      T2       VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTI2P     t2b      T2       VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XTI3N     t3b      T3       VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTI3P     t3b      T3       VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_0A    m0_0     T0       tap0     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0_0B    m0_0     t0b      tap1     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0_1A    m0_1     T0       tap2     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0_1B    m0_1     t0b      tap3     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0_2A    m0_2     T0       tap4     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0_2B    m0_2     t0b      tap5     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0_3A    m0_3     T0       tap6     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0_3B    m0_3     t0b      tap7     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0_4A    m0_4     T0       tap8     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0_4B    m0_4     t0b      tap9     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0_5A    m0_5     T0       tap10    VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0_5B    m0_5     t0b      tap11    VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0_6A    m0_6     T0       tap12    VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0_6B    m0_6     t0b      tap13    VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0_7A    m0_7     T0       tap14    VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0_7B    m0_7     t0b      tap15    VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1_0A    m1_0     T1       m0_0     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1_0B    m1_0     t1b      m0_1     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1_1A    m1_1     T1       m0_2     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1_1B    m1_1     t1b      m0_3     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1_2A    m1_2     T1       m0_4     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1_2B    m1_2     t1b      m0_5     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1_3A    m1_3     T1       m0_6     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1_3B    m1_3     t1b      m0_7     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2_0A    m2_0     T2       m1_0     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2_0B    m2_0     t2b      m1_1     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2_1A    m2_1     T2       m1_2     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2_1B    m2_1     t2b      m1_3     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3_0A    fb       T3       m2_0     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3_0B    fb       t3b      m2_1     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ============================================================================
* Comparator bias, about 3 uA from a poly resistor, and the clock's complement
* ============================================================================
XCKIN     clkb     CLK      VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCKIP     clkb     CLK      VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBIAS    VDD      nbias    VSS sky130_fd_pr__res_xhigh_po_0p35 l=140
XBIASN    nbias    nbias    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ============================================================================
* Comparator A: go_a is high while fb is below VREF
* ============================================================================
* A continuous amplifier ahead of the clocked latch keeps clock kickback off the
* divider tap, which a dynamic latch had lifted by over 1 V through its
* megohm source.
XCAT      a_tail   nbias    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCAI1     a_d1     VREF     a_tail   VSS     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XCAI2     a_out    fb       a_tail   VSS     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XCAM1     a_d1     a_d1     VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCAM2     a_out    a_d1     VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* out is high while VREF is the higher input
XCAB1N    a_outb   a_out    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCAB1P    a_outb   a_out    VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCAB2N    a_outp   a_outb   VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCAB2P    a_outp   a_outb   VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* Transmission-gate latch, open while CLK is high. It has no stacked
* devices, whose floating middle nodes rose past 6 V in ngspice when both
* gates of an NAND stack fell together.
XCAG1N    a_outp   CLK      a_l      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCAG1P    a_outp   clkb     a_l      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCAH1N    a_lb     a_l      VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCAH1P    a_lb     a_l      VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCAH2N    go_a     a_lb     VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCAH2P    go_a     a_lb     VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCAG2N    go_a     clkb     a_l      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCAG2P    go_a     CLK      a_l      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ============================================================================
* Comparator B: go_b is high while ov is below VREF
* ============================================================================
* A continuous amplifier ahead of the clocked latch keeps clock kickback off the
* divider tap, which a dynamic latch had lifted by over 1 V through its
* megohm source.
XCBT      b_tail   nbias    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCBI1     b_d1     VREF     b_tail   VSS     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XCBI2     b_out    ov       b_tail   VSS     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XCBM1     b_d1     b_d1     VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCBM2     b_out    b_d1     VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* out is high while VREF is the higher input
XCBB1N    b_outb   b_out    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCBB1P    b_outb   b_out    VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCBB2N    b_outp   b_outb   VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCBB2P    b_outp   b_outb   VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* Transmission-gate latch, open while CLK is high. It has no stacked
* devices, whose floating middle nodes rose past 6 V in ngspice when both
* gates of an NAND stack fell together.
XCBG1N    b_outp   CLK      b_l      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCBG1P    b_outp   clkb     b_l      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCBH1N    b_lb     b_l      VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCBH1P    b_lb     b_l      VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCBH2N    go_b     b_lb     VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCBH2P    go_b     b_lb     VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCBG2N    go_b     clkb     b_l      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCBG2P    go_b     CLK      b_l      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ============================================================================
* Gated clock and non-overlapping phases
* ============================================================================
* slow inputs at the bottom of the stack, so its middle nodes rarely float
XGATEN0   gate_s0  EN       VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XGATEN1   gate_s1  go_b     gate_s0  VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XGATEN2   gate_s2  go_a     gate_s1  VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XGATEN3   gate_n   clkb     gate_s2  VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XGATEP0   gate_n   EN       VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XGATEP1   gate_n   go_b     VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XGATEP2   gate_n   go_a     VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XGATEP3   gate_n   clkb     VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XGTIN     gate     gate_n   VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XGTIP     gate     gate_n   VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO1P0    no1_s0   gate_n   VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO1P1    ph1      ph2_d    no1_s0   VDD     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO1N0    ph1      gate_n   VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNO1N1    ph1      ph2_d    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* With EN low both phases are low, so both flying capacitors charge from VDD
* and neither top node is pushed below 0 V when pumping starts.
XNO2P0    no2_s0   gate     VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO2P1    no2_s1   ph1_d    no2_s0   VDD     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO2P2    ph2      enb      no2_s1   VDD     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO2N0    ph2      gate     VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNO2N1    ph2      ph1_d    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNO2N2    ph2      enb      VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPH1D1N   ph1_e    ph1      VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPH1D1P   ph1_e    ph1      VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH1D2N   ph1_d    ph1_e    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPH1D2P   ph1_d    ph1_e    VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH2D1N   ph2_e    ph2      VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPH2D1P   ph2_e    ph2      VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH2D2N   ph2_d    ph2_e    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPH2D2P   ph2_d    ph2_e    VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH1B1N   ph1_n    ph1      VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XPH1B1P   ph1_n    ph1      VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XPH1B2N   bot1     ph1_n    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XPH1B2P   bot1     ph1_n    VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XPH2B1N   ph2_n    ph2      VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XPH2B1P   ph2_n    ph2      VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XPH2B2N   bot2     ph2_n    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XPH2B2P   bot2     ph2_n    VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58

* ============================================================================
* Doubler stage 1: VDD to VBOOST
* ============================================================================
XCF1A     s1_a     bot1     sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XCF1B     s1_b     bot2     sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XN1A      VDD      s1_b     s1_a     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=1
+ ad=8.7 as=8.7 pd=60.58 ps=60.58
XN1B      VDD      s1_a     s1_b     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=1
+ ad=8.7 as=8.7 pd=60.58 ps=60.58
* The output PMOS gates swing from 0 V to VBOOST, because a flying node's low
* level is near VDD and, used as the gate, left them under a volt of drive
* with the output at 4 V. The node then rose past the output until the
* PMOS's p+ junction, in the output's well, was forward biased by 1 V.
XG1AN1    G1A_lsb  ph1      VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XG1AN2    G1A_ls   ph1_n    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XG1AP1    G1A_lsb  G1A_ls   VBOOST   WMAX    sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1AP2    G1A_ls   G1A_lsb  VBOOST   WMAX    sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* the gate follows lsb, which the NMOS pulls down at once, so the PMOS is on
* before its bottom plate has risen
XG1AAN    G1A_x    G1A_lsb  VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1AAP    G1A_x    G1A_lsb  VBOOST   WMAX    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XG1ABN    G1A_g    G1A_x    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XG1ABP    G1A_g    G1A_x    VBOOST   WMAX    sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XG1BN1    G1B_lsb  ph2      VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XG1BN2    G1B_ls   ph2_n    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XG1BP1    G1B_lsb  G1B_ls   VBOOST   WMAX    sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1BP2    G1B_ls   G1B_lsb  VBOOST   WMAX    sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* the gate follows lsb, which the NMOS pulls down at once, so the PMOS is on
* before its bottom plate has risen
XG1BAN    G1B_x    G1B_lsb  VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1BAP    G1B_x    G1B_lsb  VBOOST   WMAX    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XG1BBN    G1B_g    G1B_x    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XG1BBP    G1B_g    G1B_x    VBOOST   WMAX    sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XP1A      VBOOST   G1A_g    s1_a     VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=1
+ ad=46.4 as=46.4 pd=320.58 ps=320.58
XP1B      VBOOST   G1B_g    s1_b     VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=1
+ ad=46.4 as=46.4 pd=320.58 ps=320.58

* ============================================================================
* Reservoir
* ============================================================================
XCRES     VBOOST   VSS      sky130_fd_pr__cap_mim_m3_1 w=612.22 l=612.22
.ends
