* ----------------------------------------------------------------------------
* prim_sweep_nmos.spice   drawn cell, measured from its layout
* ----------------------------------------------------------------------------
* written by licop.netlist from the layout; a rebuild overwrites it
.subckt prim_sweep_nmos D_1 G_1 S_1 D_2 G_2 S_2 D_3 G_3 S_3 D_4 G_4 S_4 D_5
+ G_5 S_5 D_6 G_6 S_6 D_7 G_7 S_7 D_8 G_8 S_8 D_9 G_9 S_9 D_10 G_10 S_10 D_11
+ G_11 S_11 D_12 G_12 S_12 D_13 G_13 S_13 D_14 G_14 S_14 D_15 G_15 S_15 D_16
+ G_16 S_16 D_17 G_17 S_17 D_18 G_18 S_18 D_19 G_19 S_19 D_20 G_20 S_20 D_21
+ G_21 S_21 D_22 G_22 S_22 D_23 G_23 S_23 D_24 G_24 S_24 D_25 G_25 S_25 D_26
+ G_26 S_26 D_27 G_27 S_27 D_28 G_28 S_28 D_29 G_29 S_29 D_30 G_30 S_30 D_31
+ G_31 S_31 D_32 G_32 S_32 D_33 G_33 S_33 D_34 G_34 S_34 D_35 G_35 S_35 D_36
+ G_36 S_36 D_37 G_37 S_37 D_38 G_38 S_38 D_39 G_39 S_39 D_40 G_40 S_40 D_41
+ G_41 S_41 D_42 G_42 S_42 D_43 G_43 S_43 D_44 G_44 S_44 D_45 G_45 S_45 D_46
+ G_46 S_46 D_47 G_47 S_47 D_48 G_48 S_48 D_49 G_49 S_49 D_50 G_50 S_50 VSS
XM1_1 D_1 G_1 S_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.89 l=0.5 nf=1
+ ad=0.2581 as=0.2581 pd=2.36 ps=2.36
XM1_2 D_2 G_2 S_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_3 D_3 G_3 S_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_4 D_4 G_4 S_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_5 D_5 G_5 S_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_6 D_6 G_6 S_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_7 D_7 G_7 S_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_8 D_8 G_8 S_8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_9 D_9 G_9 S_9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_10 D_10 G_10 S_10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_11 D_11 G_11 S_11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_12 D_12 G_12 S_12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_13 D_13 G_13 S_13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_14 D_14 G_14 S_14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_15 D_15 G_15 S_15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=6 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_16 D_16 G_16 S_16 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_17 D_17 G_17 S_17 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_18 D_18 G_18 S_18 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_19 D_19 G_19 S_19 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=3 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_20 D_20 G_20 S_20 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_21 D_21 G_21 S_21 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_22 D_22 G_22 S_22 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=6 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_23 D_23 G_23 S_23 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1_24 D_24 G_24 S_24 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1_25 D_25 G_25 S_25 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1_26 D_26 G_26 S_26 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1_27 D_27 G_27 S_27 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1_28 D_28 G_28 S_28 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=5 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1_29 D_29 G_29 S_29 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1_30 D_30 G_30 S_30 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_31 D_31 G_31 S_31 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_32 D_32 G_32 S_32 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_33 D_33 G_33 S_33 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_34 D_34 G_34 S_34 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_35 D_35 G_35 S_35 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_36 D_36 G_36 S_36 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=6 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_37 D_37 G_37 S_37 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_38 D_38 G_38 S_38 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_39 D_39 G_39 S_39 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_40 D_40 G_40 S_40 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_41 D_41 G_41 S_41 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_42 D_42 G_42 S_42 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_43 D_43 G_43 S_43 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=6 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_44 D_44 G_44 S_44 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1_45 D_45 G_45 S_45 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1_46 D_46 G_46 S_46 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1_47 D_47 G_47 S_47 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1_48 D_48 G_48 S_48 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1_49 D_49 G_49 S_49 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=5 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1_50 D_50 G_50 S_50 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
