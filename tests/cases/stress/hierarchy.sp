* two-stage pump stand-in of the stress tests
* ----------------------------------------------------------------------------
* hierarchy.sp   nested pump stand-in for the netlist reader
* ----------------------------------------------------------------------------
.param vdd=3.3 cf=1p
.include hierarchy_cells.spice

VDD  vdd   0  {vdd}
VCLK clk   0  PULSE(0 {vdd} 0 1n 1n 49n 100n)
VCKB clkb  0  PULSE({vdd} 0 0 1n 1n 49n 100n)
Xdut vdd clk clkb boost GND pump_two cf={cf}
+ gain=2  $ inline comment
XBIAS vdd bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
VBIAS bias  0  1.2
CLOAD boost 0 10p
RLOAD boost 0 1Meg

.control
tran 1n 200n 0 1n
* M1 is not read inside control
set filetype=ascii
write stress.raw
.endc
.end
