* ----------------------------------------------------------------------------
* pixel8t_array.spice   two by two abutted pixels
* ----------------------------------------------------------------------------
.subckt pixel8t_array RST0 TG0 PC0 S10 S20 SEL0 VDD0 RST1 TG1 PC1 S11 S21 SEL1 VDD1
+ COL0 COL1 VSS
* row lines run along x and column lines along y; PD stays open in an array
X00 RST0 TG0 PC0 S10 S20 SEL0 COL0 VDD0 VSS PD00 pixel8t
X10 RST0 TG0 PC0 S10 S20 SEL0 COL1 VDD0 VSS PD10 pixel8t
X01 RST1 TG1 PC1 S11 S21 SEL1 COL0 VDD1 VSS PD01 pixel8t
X11 RST1 TG1 PC1 S11 S21 SEL1 COL1 VDD1 VSS PD11 pixel8t
.ends
