* ----------------------------------------------------------------------------
* prim_sweep_photodiode.spice   drawn cell, measured from its layout
* ----------------------------------------------------------------------------
* written by licop.netlist from the layout; a rebuild overwrites it
.subckt prim_sweep_photodiode PD_1 PD_2 PD_3 PD_4 PD_5 PD_6 PD_7 PD_8 PD_9
+ PD_10 PD_11 PD_12 PD_13 PD_14 PD_15 PD_16 PD_17 PD_18 PD_19 PD_20 PD_21
+ PD_22 PD_23 PD_24 PD_25 PD_26 VSS
XD1_1 VSS PD_1 sky130_fd_pr__diode_pw2nd_11v0 area=0.1221 perim=1.4
XD1_2 VSS PD_2 sky130_fd_pr__diode_pw2nd_11v0 area=0.25 perim=2
XD1_3 VSS PD_3 sky130_fd_pr__diode_pw2nd_11v0 area=0.5 perim=3
XD1_4 VSS PD_4 sky130_fd_pr__diode_pw2nd_11v0 area=1 perim=5
XD1_5 VSS PD_5 sky130_fd_pr__diode_pw2nd_11v0 area=2 perim=9
XD1_6 VSS PD_6 sky130_fd_pr__diode_pw2nd_11v0 area=4 perim=17
XD1_7 VSS PD_7 sky130_fd_pr__diode_pw2nd_11v0 area=0.5 perim=3
XD1_8 VSS PD_8 sky130_fd_pr__diode_pw2nd_11v0 area=1 perim=4
XD1_9 VSS PD_9 sky130_fd_pr__diode_pw2nd_11v0 area=2 perim=6
XD1_10 VSS PD_10 sky130_fd_pr__diode_pw2nd_11v0 area=4 perim=10
XD1_11 VSS PD_11 sky130_fd_pr__diode_pw2nd_11v0 area=8 perim=18
XD1_12 VSS PD_12 sky130_fd_pr__diode_pw2nd_11v0 area=1 perim=5
XD1_13 VSS PD_13 sky130_fd_pr__diode_pw2nd_11v0 area=2 perim=6
XD1_14 VSS PD_14 sky130_fd_pr__diode_pw2nd_11v0 area=4 perim=8
XD1_15 VSS PD_15 sky130_fd_pr__diode_pw2nd_11v0 area=8 perim=12
XD1_16 VSS PD_16 sky130_fd_pr__diode_pw2nd_11v0 area=16 perim=20
XD1_17 VSS PD_17 sky130_fd_pr__diode_pw2nd_11v0 area=2 perim=9
XD1_18 VSS PD_18 sky130_fd_pr__diode_pw2nd_11v0 area=4 perim=10
XD1_19 VSS PD_19 sky130_fd_pr__diode_pw2nd_11v0 area=8 perim=12
XD1_20 VSS PD_20 sky130_fd_pr__diode_pw2nd_11v0 area=16 perim=16
XD1_21 VSS PD_21 sky130_fd_pr__diode_pw2nd_11v0 area=32 perim=24
XD1_22 VSS PD_22 sky130_fd_pr__diode_pw2nd_11v0 area=4 perim=17
XD1_23 VSS PD_23 sky130_fd_pr__diode_pw2nd_11v0 area=8 perim=18
XD1_24 VSS PD_24 sky130_fd_pr__diode_pw2nd_11v0 area=16 perim=20
XD1_25 VSS PD_25 sky130_fd_pr__diode_pw2nd_11v0 area=32 perim=24
XD1_26 VSS PD_26 sky130_fd_pr__diode_pw2nd_11v0 area=64 perim=32
.ends
