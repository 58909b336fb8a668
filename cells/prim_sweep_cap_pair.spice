* ----------------------------------------------------------------------------
* prim_sweep_cap_pair.spice   drawn cell, measured from its layout
* ----------------------------------------------------------------------------
* written by licop.netlist from the layout; a rebuild overwrites it
.subckt prim_sweep_cap_pair C1_1 C2_1 C1_2 C2_2 C1_3 C2_3 C1_4 C2_4 C1_5 C2_5
+ C1_6 C2_6 C1_7 C2_7 C1_8 C2_8 C1_9 C2_9 C1_10 C2_10 C1_11 C2_11 C1_12 C2_12
+ C1_13 C2_13 C1_14 C2_14 C1_15 C2_15 C1_16 C2_16 C1_17 C2_17 C1_18 C2_18
+ C1_19 C2_19 C1_20 C2_20 C1_21 C2_21 C1_22 C2_22 C1_23 C2_23 C1_24 C2_24
+ C1_25 C2_25 C1_26 C2_26 C1_27 C2_27 C1_28 C2_28 C1_29 C2_29 C1_30 C2_30
+ C1_31 C2_31 C1_32 C2_32 C1_33 C2_33 C1_34 C2_34 C1_35 C2_35 C1_36 C2_36
+ C1_37 C2_37 C1_38 C2_38 C1_39 C2_39 C1_40 C2_40 C1_41 C2_41 C1_42 C2_42
+ C1_43 C2_43 C1_44 C2_44 C1_45 C2_45 C1_46 C2_46 C1_47 C2_47 C1_48 C2_48
+ C1_49 C2_49 VSS
XC1_1 VSS C1_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_1 VSS C2_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_2 VSS C1_2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_2 VSS C2_2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_3 VSS C1_3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_3 VSS C2_3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_4 VSS C1_4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_4 VSS C2_4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_5 VSS C1_5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_5 VSS C2_5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_6 VSS C1_6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_6 VSS C2_6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_7 VSS C1_7 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_7 VSS C2_7 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_8 VSS C1_8 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2_8 VSS C2_8 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1_9 VSS C1_9 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2_9 VSS C2_9 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1_10 VSS C1_10 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2_10 VSS C2_10 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1_11 VSS C1_11 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2_11 VSS C2_11 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1_12 VSS C1_12 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2_12 VSS C2_12 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1_13 VSS C1_13 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2_13 VSS C2_13 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1_14 VSS C1_14 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=6 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2_14 VSS C2_14 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=6 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1_15 VSS C1_15 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2_15 VSS C2_15 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1_16 VSS C1_16 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2_16 VSS C2_16 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1_17 VSS C1_17 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2_17 VSS C2_17 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1_18 VSS C1_18 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=3 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2_18 VSS C2_18 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=3 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1_19 VSS C1_19 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2_19 VSS C2_19 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1_20 VSS C1_20 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2_20 VSS C2_20 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1_21 VSS C1_21 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=6 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2_21 VSS C2_21 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=6 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1_22 VSS C1_22 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XC2_22 VSS C2_22 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XC1_23 VSS C1_23 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XC2_23 VSS C2_23 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XC1_24 VSS C1_24 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XC2_24 VSS C2_24 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XC1_25 VSS C1_25 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XC2_25 VSS C2_25 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XC1_26 VSS C1_26 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XC2_26 VSS C2_26 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XC1_27 VSS C1_27 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=5 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XC2_27 VSS C2_27 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=5 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XC1_28 VSS C1_28 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XC2_28 VSS C2_28 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XC1_29 VSS C1_29 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2_29 VSS C2_29 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1_30 VSS C1_30 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2_30 VSS C2_30 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1_31 VSS C1_31 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2_31 VSS C2_31 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1_32 VSS C1_32 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2_32 VSS C2_32 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1_33 VSS C1_33 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2_33 VSS C2_33 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1_34 VSS C1_34 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2_34 VSS C2_34 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1_35 VSS C1_35 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=6 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2_35 VSS C2_35 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=6 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1_36 VSS C1_36 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2_36 VSS C2_36 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1_37 VSS C1_37 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2_37 VSS C2_37 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1_38 VSS C1_38 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2_38 VSS C2_38 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1_39 VSS C1_39 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2_39 VSS C2_39 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1_40 VSS C1_40 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2_40 VSS C2_40 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1_41 VSS C1_41 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2_41 VSS C2_41 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1_42 VSS C1_42 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=6 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2_42 VSS C2_42 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=6 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1_43 VSS C1_43 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XC2_43 VSS C2_43 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XC1_44 VSS C1_44 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XC2_44 VSS C2_44 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XC1_45 VSS C1_45 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XC2_45 VSS C2_45 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XC1_46 VSS C1_46 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XC2_46 VSS C2_46 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XC1_47 VSS C1_47 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XC2_47 VSS C2_47 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XC1_48 VSS C1_48 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=5 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XC2_48 VSS C2_48 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=5 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XC1_49 VSS C1_49 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XC2_49 VSS C2_49 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
