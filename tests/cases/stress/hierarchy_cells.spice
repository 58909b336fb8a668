* ----------------------------------------------------------------------------
* hierarchy_cells.spice   cells of the nested pump stand-in
* ----------------------------------------------------------------------------
.subckt pump_stage in clk clkb out vss params: cf=1p
* cross-coupled pair
XN1 in b a vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XN2 in a b vss
+ sky130_fd_pr__nfet_g5v0d10v5
+ w = 10 l = {0.5 * 1} nf=1 ; spaced parameters
XP1 out b a out sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1
XC1 a clk sky130_fd_pr__cap_mim_m3_1 w=30 l=30
CB b clkb {cf}
.ends pump_stage

.subckt pump_two vdd clk clkb boost vss cf=1p gain=1
Xstage1 vdd clk clkb mid vss pump_stage cf={cf}
Xstage2 mid clkb clk boost vss pump_stage cf={cf}
XR1 boost tap vss sky130_fd_pr__res_high_po_0p35 l=10
D1 vss tap clamp
.model clamp d is=1e-15
.ends

* not instantiated, so its line that is not read does no harm
.subckt spare a b
Q1 a b 0 npn
.ends spare
