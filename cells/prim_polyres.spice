* ----------------------------------------------------------------------------
* prim_polyres.spice   p+ poly resistor chain of three segments
* ----------------------------------------------------------------------------
.subckt prim_polyres R1 R2 VSS
XR0 R1    XR_n1 VSS sky130_fd_pr__res_high_po_0p35 l=5
XR1 XR_n1 XR_n2 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2 XR_n2 R2    VSS sky130_fd_pr__res_high_po_0p35 l=20
.ends
