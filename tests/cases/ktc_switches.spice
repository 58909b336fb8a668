* ----------------------------------------------------------------------------
* ktc_switches.spice   toy cell for the kT/C netlist edits
* ----------------------------------------------------------------------------
.subckt toy S1 S2 VDD VSS
XSF   VDD  g    x    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.6
XS1   x    S1   n1   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.75
XS2   n1   S2   n2   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.75
XD1   VSS  n2   sky130_fd_pr__diode_pw2nd_11v0 area=1 perim=4
C1    n1   VSS  26f
C2    n2   VSS  26f
.ends toy
