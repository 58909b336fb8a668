* ----------------------------------------------------------------------------
* pump_boost.spice   RST/TG boost charge pump
* ----------------------------------------------------------------------------
* Written by python -m licop.pump_study with cf_pf=15.93, reservoir_pf=466.3, stages=1.
* Capacitors are whole numbers of 30 um MIM unit cells of 1.818 pF, as drawn:
*   XCF1A     9 cells,    16.36 pF (study 15.93 pF)
*   XCF1B     9 cells,    16.36 pF (study 15.93 pF)
*   XCRES   256 cells,   465.42 pF (study 466.3 pF)
.subckt pump_boost VDD VSS VBOOST EN CLK VREF T0 T1 T2 T3

* ============================================================================
* Enable and precharge
* ============================================================================
* enb drives the precharge gates, which couple to VBOOST, so a weak pull-down
* let each VBOOST step push enb below ground.
XENIN     enb      EN       VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XENIP     enb      EN       VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* Native NMOS precharge of VBOOST while EN is low, to VDD less its threshold.
* A PMOS with its well on VBOOST forward biased its VDD junction by about 1 V
* as VDD came up with VBOOST at 0 V. The native device has only n+ junctions
* on the substrate, and is binned at 10/0.9, so it is two of them.
XPREA     VDD      enb      VBOOST   VSS     sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XPREB     VDD      enb      VBOOST   VSS     sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* ============================================================================
* Divider: codes 0 to 15 from 3.7 V to 4.3 V, stop at 4.55 V
* ============================================================================
XRB       ov       VSS      VSS sky130_fd_pr__res_high_po_0p35 l=426.035
XRT0      tap0     ov       VSS sky130_fd_pr__res_high_po_0p35 l=24.77
XRT1      tap1     tap0     VSS sky130_fd_pr__res_high_po_0p35 l=4.235
XRT2      tap2     tap1     VSS sky130_fd_pr__res_high_po_0p35 l=4.315
XRT3      tap3     tap2     VSS sky130_fd_pr__res_high_po_0p35 l=4.395
XRT4      tap4     tap3     VSS sky130_fd_pr__res_high_po_0p35 l=4.48
XRT5      tap5     tap4     VSS sky130_fd_pr__res_high_po_0p35 l=4.57
XRT6      tap6     tap5     VSS sky130_fd_pr__res_high_po_0p35 l=4.66
XRT7      tap7     tap6     VSS sky130_fd_pr__res_high_po_0p35 l=4.75
XRT8      tap8     tap7     VSS sky130_fd_pr__res_high_po_0p35 l=4.845
XRT9      tap9     tap8     VSS sky130_fd_pr__res_high_po_0p35 l=4.945
XRT10     tap10    tap9     VSS sky130_fd_pr__res_high_po_0p35 l=5.045
XRT11     tap11    tap10    VSS sky130_fd_pr__res_high_po_0p35 l=5.15
XRT12     tap12    tap11    VSS sky130_fd_pr__res_high_po_0p35 l=5.26
XRT13     tap13    tap12    VSS sky130_fd_pr__res_high_po_0p35 l=5.37
XRT14     tap14    tap13    VSS sky130_fd_pr__res_high_po_0p35 l=5.485
XRT15     tap15    tap14    VSS sky130_fd_pr__res_high_po_0p35 l=5.605
XRTOP     VBOOST   tap15    VSS sky130_fd_pr__res_high_po_0p35 l=768.4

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
XRBIAS    VDD      nbias    VSS sky130_fd_pr__res_high_po_0p35 l=861.54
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
* The clock passes a transmission gate rather than a NAND stack, whose middle
* nodes went 0.45 V below ground on every edge through charge injection.
XREADYN0  ready_s0 EN       VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XREADYN1  ready_s1 go_b     ready_s0 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XREADYN2  ready_n  go_a     ready_s1 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XREADYP0  ready_n  EN       VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XREADYP1  ready_n  go_b     VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XREADYP2  ready_n  go_a     VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDIN     ready    ready_n  VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRDIP     ready    ready_n  VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XGTGN     clkb     ready    gate     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGTGP     clkb     ready_n  gate     VDD     sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGTOFF    gate     ready_n  VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XGTIN     gate_n   gate     VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XGTIP     gate_n   gate     VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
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
* Four long-channel inverters delay each bottom plate by about 4 ns, so the
* output PMOS gate, which takes a level shifter and two inverters, is down
* before the plate starts to rise, even with VBOOST at its precharge level
* when EN rises. With two the flying node rose 0.74 V past the output at
* the first pulses, and longer channels let the next stage lift their
* outputs past VDD.
XPH1L1N   ph1_l    ph1      VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH1L1P   ph1_l    ph1      VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPH1L2N   ph1_m    ph1_l    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH1L2P   ph1_m    ph1_l    VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPH1L3N   ph1_o    ph1_m    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH1L3P   ph1_o    ph1_m    VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPH1L4N   ph1_p    ph1_o    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH1L4P   ph1_p    ph1_o    VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPH1B1N   ph1_n    ph1_p    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 nf=1
+ ad=0.348 as=0.348 pd=2.98 ps=2.98
XPH1B1P   ph1_n    ph1_p    VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=2.4 l=0.5 nf=1
+ ad=0.696 as=0.696 pd=5.38 ps=5.38
XPH1B2N   bot1     ph1_n    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=4.78 l=0.5 nf=1
+ ad=1.3862 as=1.3862 pd=10.14 ps=10.14
XPH1B2P   bot1     ph1_n    VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=9.56 l=0.5 nf=1
+ ad=2.7724 as=2.7724 pd=19.7 ps=19.7
XPH2L1N   ph2_l    ph2      VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH2L1P   ph2_l    ph2      VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPH2L2N   ph2_m    ph2_l    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH2L2P   ph2_m    ph2_l    VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPH2L3N   ph2_o    ph2_m    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH2L3P   ph2_o    ph2_m    VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPH2L4N   ph2_p    ph2_o    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH2L4P   ph2_p    ph2_o    VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPH2B1N   ph2_n    ph2_p    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 nf=1
+ ad=0.348 as=0.348 pd=2.98 ps=2.98
XPH2B1P   ph2_n    ph2_p    VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=2.4 l=0.5 nf=1
+ ad=0.696 as=0.696 pd=5.38 ps=5.38
XPH2B2N   bot2     ph2_n    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=4.78 l=0.5 nf=1
+ ad=1.3862 as=1.3862 pd=10.14 ps=10.14
XPH2B2P   bot2     ph2_n    VDD      VDD     sky130_fd_pr__pfet_g5v0d10v5 w=9.56 l=0.5 nf=1
+ ad=2.7724 as=2.7724 pd=19.7 ps=19.7

* ============================================================================
* Doubler stage 1: VDD to VBOOST
* ============================================================================
XCF1A     s1_a     bot1     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9
XCF1B     s1_b     bot2     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9
XN1A_0    VDD      s1_b     s1_a     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=23.895 l=0.5 nf=1
+ ad=6.92955 as=6.92955 pd=48.37 ps=48.37
XN1A_1    VDD      s1_b     s1_a     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=23.895 l=0.5 nf=1
+ ad=6.92955 as=6.92955 pd=48.37 ps=48.37
XN1B_0    VDD      s1_a     s1_b     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=23.895 l=0.5 nf=1
+ ad=6.92955 as=6.92955 pd=48.37 ps=48.37
XN1B_1    VDD      s1_a     s1_b     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=23.895 l=0.5 nf=1
+ ad=6.92955 as=6.92955 pd=48.37 ps=48.37
* The output PMOS gates swing from 0 V to VBOOST, because a flying node's low
* level is near VDD and, used as the gate, left them under a volt of drive
* with the output at 4 V. The node then rose past the output until the
* PMOS's p+ junction, in the output's well, was forward biased by 1 V.
XG1AN1    G1A_lsb  ph1      VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XG1AN2    G1A_ls   ph1_n    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* The PMOS pair is 2 um, because with 1 um the output that had just been
* released floated while the other fell, and its wiring pushed it 0.39 V
* below ground on the extracted pump.
XG1AP1    G1A_lsb  G1A_ls   VBOOST   VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XG1AP2    G1A_ls   G1A_lsb  VBOOST   VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* the gate follows lsb, which the NMOS pulls down at once, so the PMOS is on
* before its bottom plate has risen
XG1AAN    G1A_x    G1A_lsb  VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1AAP    G1A_x    G1A_lsb  VBOOST   VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XG1ABN    G1A_g    G1A_x    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=15.93 l=0.5 nf=1
+ ad=4.6197 as=4.6197 pd=32.44 ps=32.44
XG1ABP    G1A_g    G1A_x    VBOOST   VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=31.86 l=0.5 nf=1
+ ad=9.2394 as=9.2394 pd=64.3 ps=64.3
XG1BN1    G1B_lsb  ph2      VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XG1BN2    G1B_ls   ph2_n    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* The PMOS pair is 2 um, because with 1 um the output that had just been
* released floated while the other fell, and its wiring pushed it 0.39 V
* below ground on the extracted pump.
XG1BP1    G1B_lsb  G1B_ls   VBOOST   VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XG1BP2    G1B_ls   G1B_lsb  VBOOST   VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* the gate follows lsb, which the NMOS pulls down at once, so the PMOS is on
* before its bottom plate has risen
XG1BAN    G1B_x    G1B_lsb  VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1BAP    G1B_x    G1B_lsb  VBOOST   VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XG1BBN    G1B_g    G1B_x    VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=15.93 l=0.5 nf=1
+ ad=4.6197 as=4.6197 pd=32.44 ps=32.44
XG1BBP    G1B_g    G1B_x    VBOOST   VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=31.86 l=0.5 nf=1
+ ad=9.2394 as=9.2394 pd=64.3 ps=64.3
XP1A_0    VBOOST   G1A_g    s1_a     VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=31.86 l=0.5 nf=1
+ ad=9.2394 as=9.2394 pd=64.3 ps=64.3
XP1A_1    VBOOST   G1A_g    s1_a     VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=31.86 l=0.5 nf=1
+ ad=9.2394 as=9.2394 pd=64.3 ps=64.3
XP1A_2    VBOOST   G1A_g    s1_a     VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=31.86 l=0.5 nf=1
+ ad=9.2394 as=9.2394 pd=64.3 ps=64.3
XP1A_3    VBOOST   G1A_g    s1_a     VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=31.86 l=0.5 nf=1
+ ad=9.2394 as=9.2394 pd=64.3 ps=64.3
XP1A_4    VBOOST   G1A_g    s1_a     VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=31.86 l=0.5 nf=1
+ ad=9.2394 as=9.2394 pd=64.3 ps=64.3
XP1A_5    VBOOST   G1A_g    s1_a     VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=31.86 l=0.5 nf=1
+ ad=9.2394 as=9.2394 pd=64.3 ps=64.3
XP1A_6    VBOOST   G1A_g    s1_a     VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=31.86 l=0.5 nf=1
+ ad=9.2394 as=9.2394 pd=64.3 ps=64.3
XP1A_7    VBOOST   G1A_g    s1_a     VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=31.86 l=0.5 nf=1
+ ad=9.2394 as=9.2394 pd=64.3 ps=64.3
XP1B_0    VBOOST   G1B_g    s1_b     VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=31.86 l=0.5 nf=1
+ ad=9.2394 as=9.2394 pd=64.3 ps=64.3
XP1B_1    VBOOST   G1B_g    s1_b     VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=31.86 l=0.5 nf=1
+ ad=9.2394 as=9.2394 pd=64.3 ps=64.3
XP1B_2    VBOOST   G1B_g    s1_b     VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=31.86 l=0.5 nf=1
+ ad=9.2394 as=9.2394 pd=64.3 ps=64.3
XP1B_3    VBOOST   G1B_g    s1_b     VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=31.86 l=0.5 nf=1
+ ad=9.2394 as=9.2394 pd=64.3 ps=64.3
XP1B_4    VBOOST   G1B_g    s1_b     VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=31.86 l=0.5 nf=1
+ ad=9.2394 as=9.2394 pd=64.3 ps=64.3
XP1B_5    VBOOST   G1B_g    s1_b     VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=31.86 l=0.5 nf=1
+ ad=9.2394 as=9.2394 pd=64.3 ps=64.3
XP1B_6    VBOOST   G1B_g    s1_b     VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=31.86 l=0.5 nf=1
+ ad=9.2394 as=9.2394 pd=64.3 ps=64.3
XP1B_7    VBOOST   G1B_g    s1_b     VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=31.86 l=0.5 nf=1
+ ad=9.2394 as=9.2394 pd=64.3 ps=64.3

* ============================================================================
* Reservoir
* ============================================================================
XCRES     VBOOST   VSS      sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=256
.ends
