* ----------------------------------------------------------------------------
* pixel_sequence.inc   pixel bias, lines and global-shutter sequence
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies
* ============================================================================
VDD     vdd    0      {vdd}
VBOOST  vboost 0      {vboost}

* ============================================================================
* PC and column bias
* ============================================================================
IPC     vdd    vpc    0.5u
XPCREF  vpc    vpc    0      0    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1
+ ad=0.23325 as=0.1218 pd=1.865 ps=1.42

.include column_sink.inc

* ============================================================================
* Pixel under test
* ============================================================================
XDUT    rst tg pc s1 s2 sel col vdd 0 pd pixel8t

* The photocurrent fades out over the last 0.3 V above 0 V, so a saturated
* photodiode settles near 0 V. Driven on into forward bias, the kit diode
* stopped ngspice on timestep too small at some corners.
VLIGHT  light  0      PWL(0 0 1u 0 1.01u 1 3u 1 3.01u 0)
BPH     pd     0      I = {iph} * v(light) * tanh(max(v(pd), 0) / 0.1)

* ============================================================================
* Row lines
* ============================================================================
* Times in us: PD reset to 1, exposure 1 to 3, FD reset to 4 (RST high from
* the PD reset on), reset sample to 6, transfer to 7, signal sample to 9, PC
* low at 9.06. The disturbance pulse starts at 10.06 and the row read at
* tread. S1 and S2 open on 50 ns edges, every other edge takes 10 ns.

* RST is low at the clamp level, not 0 V, so M_RST holds a saturated FD up
* and N1 stays clear of 0 V, where M_S1 and M_S2 would conduct in the hold.
.param rstlow=2.1
VRST    rst    0      PWL(0 {rstlow} 50n {rstlow} 60n {vboost} 3.9u {vboost} 3.91u {rstlow})
VTG     tg     0      PWL(0 0 50n 0 60n {vboost} 0.9u {vboost} 0.91u 0
+                         6u 0 6.01u {vboost} 6.9u {vboost} 6.91u 0)
VS1     s1     0      PWL(0 0 4u 0 4.01u {vdd} 8.9u {vdd} 8.95u 0)
* The redistribution edge is a parameter so that the conduction-model bench
* can close S2 in 0.1 ns, before M_S2 has moved much charge.
.param s2rise=10n
VS2     s2     0      PWL(0 0 4u 0 4.01u {vdd} 5.9u {vdd} 5.95u 0
+                         10.06u 0 10.061u {pulse} 10.111u {pulse} 10.112u 0
+                         {tread+0.5u} 0 {tread+0.5u+s2rise} {vdd}
+                         {tread+0.9u} {vdd} {tread+0.95u} 0)
VSEL    sel    0      PWL(0 0 {tread} 0 {tread+10n} {vdd} {tread+1.5u} {vdd} {tread+1.51u} 0)

VPCON   pcon   0      PWL(0 0 4u 0 4.01u 1 9.05u 1 9.06u 0)
BPC     pc     0      V = v(vpc) * v(pcon)
