rowedges: S1 and S2 fall times and the RST pull-down of one row
* ----------------------------------------------------------------------------
* rowedges.sp   lone row: line edges at 4 pF and RST onto VRSTL
* ----------------------------------------------------------------------------
* Row a runs from the corner's VBOOST, row b from VBOOST still at its 3.3 V
* precharge. Rails are ideal and each line carries the 4 pF line load.

* ============================================================================
* Supplies
* ============================================================================
VDDR    vdd_rail 0 {vdd}
VBA     vb_a     0 {vboost}
VBB     vb_b     0 3.3
VPCR    vpc_rail 0 0.9
VRSTLR  vrstl_rail 0 2.1

* ============================================================================
* Rows and loads
* ============================================================================
VIN     in 0 PWL(0 0 0.1u 0 0.102u {vdd} 1.1u {vdd} 1.102u 0)
XA in in in in in in rst_a tg_a pc_a s1_a s2_a sel_a vdd_rail vb_a vpc_rail vrstl_rail
+ 0 0 0 0 rowdrv_row
XB in in in in in in rst_b tg_b pc_b s1_b s2_b sel_b vdd_rail vb_b vpc_rail vrstl_rail
+ 0 0 0 0 rowdrv_row
C1 rst_a 0 4p
C2 tg_a  0 4p
C3 pc_a  0 4p
C4 s1_a  0 4p
C5 s2_a  0 4p
C6 sel_a 0 4p
C7 rst_b 0 4p
C8 tg_b  0 4p
C9 pc_b  0 4p
C10 s1_b 0 4p
C11 s2_b 0 4p
C12 sel_b 0 4p

* ============================================================================
* Measures
* ============================================================================
* Fall times run from 90 % to 10 % of VDD (3.3 V at every corner), between
* 2.97 V and 0.33 V. RST settles once it is within 10 mV of VRSTL, counted
* from the input edge.
.control
tran 0.2n 1.6u 0 1n
meas tran s1fall trig v(s1_a) val=2.97 fall=1 targ v(s1_a) val=0.33 fall=1
meas tran s2fall trig v(s2_a) val=2.97 fall=1 targ v(s2_a) val=0.33 fall=1
meas tran rsthigh find v(rst_a) at=1.09u
meas tran rstdone_a when v(rst_a)=2.11 fall=1
meas tran rstdone_b when v(rst_b)=2.11 fall=1
meas tran rstend_a find v(rst_a) at=1.5u
meas tran rstend_b find v(rst_b) at=1.5u
let s1_fall_ns = 1e9 * s1fall
let s2_fall_ns = 1e9 * s2fall
let rst_settle_ns = 1e9 * (rstdone_a - 1.1e-6)
if rstdone_b > rstdone_a
  let rst_settle_ns = 1e9 * (rstdone_b - 1.1e-6)
end
let rst_low_mv = 1000 * (rstend_a - 2.1)
if rstend_b > rstend_a
  let rst_low_mv = 1000 * (rstend_b - 2.1)
end
print s1_fall_ns s2_fall_ns rst_settle_ns rst_low_mv
.endc
.end
