* ----------------------------------------------------------------------------
* prim_sweep_sf_stack.spice   drawn cell, measured from its layout
* ----------------------------------------------------------------------------
* written by licop.netlist from the layout; a rebuild overwrites it
.subckt prim_sweep_sf_stack VDD_1 G_1 X_1 GB_1 VDD_2 G_2 X_2 GB_2 VDD_3 G_3
+ X_3 GB_3 VDD_4 G_4 X_4 GB_4 VDD_5 G_5 X_5 GB_5 VDD_6 G_6 X_6 GB_6 VDD_7 G_7
+ X_7 GB_7 VDD_8 G_8 X_8 GB_8 VDD_9 G_9 X_9 GB_9 VDD_10 G_10 X_10 GB_10 VDD_11
+ G_11 X_11 GB_11 VDD_12 G_12 X_12 GB_12 VDD_13 G_13 X_13 GB_13 VDD_14 G_14
+ X_14 GB_14 VDD_15 G_15 X_15 GB_15 VDD_16 G_16 X_16 GB_16 VDD_17 G_17 X_17
+ GB_17 VDD_18 G_18 X_18 GB_18 VDD_19 G_19 X_19 GB_19 VDD_20 G_20 X_20 GB_20
+ VDD_21 G_21 X_21 GB_21 VDD_22 G_22 X_22 GB_22 VDD_23 G_23 X_23 GB_23 VDD_24
+ G_24 X_24 GB_24 VDD_25 G_25 X_25 GB_25 VSS
XA_1 VDD_1 G_1 X_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.6 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XB_1 X_1 GB_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XA_2 VDD_2 G_2 X_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.6 nf=1
+ ad=0.1218 as=0.16075 pd=1.42 ps=1.365
XB_2 X_2 GB_2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
+ ad=0.16075 as=0.29 pd=1.365 ps=2.58
XA_3 VDD_3 G_3 X_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.6 nf=1
+ ad=0.1218 as=0.30575 pd=1.42 ps=2.365
XB_3 X_3 GB_3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
+ ad=0.30575 as=0.58 pd=2.365 ps=4.58
XA_4 VDD_4 G_4 X_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.6 nf=1
+ ad=0.1218 as=0.59575 pd=1.42 ps=4.365
XB_4 X_4 GB_4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
+ ad=0.59575 as=1.16 pd=4.365 ps=8.58
XA_5 VDD_5 G_5 X_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.6 nf=1
+ ad=0.1218 as=0.88575 pd=1.42 ps=6.365
XB_5 X_5 GB_5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=1
+ ad=0.88575 as=1.74 pd=6.365 ps=12.58
XA_6 VDD_6 G_6 X_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 nf=1
+ ad=0.29 as=0.16075 pd=2.58 ps=1.365
XB_6 X_6 GB_6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1
+ ad=0.16075 as=0.1218 pd=1.365 ps=1.42
XA_7 VDD_7 G_7 X_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 nf=1
+ ad=0.29 as=0.145 pd=2.58 ps=1.29
XB_7 X_7 GB_7 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
+ ad=0.145 as=0.29 pd=1.29 ps=2.58
XA_8 VDD_8 G_8 X_8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 nf=1
+ ad=0.29 as=0.3275 pd=2.58 ps=2.365
XB_8 X_8 GB_8 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
+ ad=0.3275 as=0.58 pd=2.365 ps=4.58
XA_9 VDD_9 G_9 X_9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 nf=1
+ ad=0.29 as=0.6175 pd=2.58 ps=4.365
XB_9 X_9 GB_9 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
+ ad=0.6175 as=1.16 pd=4.365 ps=8.58
XA_10 VDD_10 G_10 X_10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 nf=1
+ ad=0.29 as=0.9075 pd=2.58 ps=6.365
XB_10 X_10 GB_10 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=1
+ ad=0.9075 as=1.74 pd=6.365 ps=12.58
XA_11 VDD_11 G_11 X_11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.6 nf=1
+ ad=0.58 as=0.30575 pd=4.58 ps=2.365
XB_11 X_11 GB_11 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1
+ ad=0.30575 as=0.1218 pd=2.365 ps=1.42
XA_12 VDD_12 G_12 X_12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.6 nf=1
+ ad=0.58 as=0.3275 pd=4.58 ps=2.365
XB_12 X_12 GB_12 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
+ ad=0.3275 as=0.29 pd=2.365 ps=2.58
XA_13 VDD_13 G_13 X_13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.6 nf=1
+ ad=0.58 as=0.29 pd=4.58 ps=2.29
XB_13 X_13 GB_13 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
+ ad=0.29 as=0.58 pd=2.29 ps=4.58
XA_14 VDD_14 G_14 X_14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.6 nf=1
+ ad=0.58 as=0.655 pd=4.58 ps=4.365
XB_14 X_14 GB_14 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
+ ad=0.655 as=1.16 pd=4.365 ps=8.58
XA_15 VDD_15 G_15 X_15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.6 nf=1
+ ad=0.58 as=0.945 pd=4.58 ps=6.365
XB_15 X_15 GB_15 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=1
+ ad=0.945 as=1.74 pd=6.365 ps=12.58
XA_16 VDD_16 G_16 X_16 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.6 nf=1
+ ad=1.16 as=0.59575 pd=8.58 ps=4.365
XB_16 X_16 GB_16 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1
+ ad=0.59575 as=0.1218 pd=4.365 ps=1.42
XA_17 VDD_17 G_17 X_17 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.6 nf=1
+ ad=1.16 as=0.6175 pd=8.58 ps=4.365
XB_17 X_17 GB_17 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
+ ad=0.6175 as=0.29 pd=4.365 ps=2.58
XA_18 VDD_18 G_18 X_18 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.6 nf=1
+ ad=1.16 as=0.655 pd=8.58 ps=4.365
XB_18 X_18 GB_18 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
+ ad=0.655 as=0.58 pd=4.365 ps=4.58
XA_19 VDD_19 G_19 X_19 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.6 nf=1
+ ad=1.16 as=0.58 pd=8.58 ps=4.29
XB_19 X_19 GB_19 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
+ ad=0.58 as=1.16 pd=4.29 ps=8.58
XA_20 VDD_20 G_20 X_20 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.6 nf=1
+ ad=1.16 as=1.02 pd=8.58 ps=6.365
XB_20 X_20 GB_20 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=1
+ ad=1.02 as=1.74 pd=6.365 ps=12.58
XA_21 VDD_21 G_21 X_21 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.6 nf=1
+ ad=1.74 as=0.88575 pd=12.58 ps=6.365
XB_21 X_21 GB_21 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1
+ ad=0.88575 as=0.1218 pd=6.365 ps=1.42
XA_22 VDD_22 G_22 X_22 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.6 nf=1
+ ad=1.74 as=0.9075 pd=12.58 ps=6.365
XB_22 X_22 GB_22 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
+ ad=0.9075 as=0.29 pd=6.365 ps=2.58
XA_23 VDD_23 G_23 X_23 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.6 nf=1
+ ad=1.74 as=0.945 pd=12.58 ps=6.365
XB_23 X_23 GB_23 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
+ ad=0.945 as=0.58 pd=6.365 ps=4.58
XA_24 VDD_24 G_24 X_24 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.6 nf=1
+ ad=1.74 as=1.02 pd=12.58 ps=6.365
XB_24 X_24 GB_24 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
+ ad=1.02 as=1.16 pd=6.365 ps=8.58
XA_25 VDD_25 G_25 X_25 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.6 nf=1
+ ad=1.74 as=0.87 pd=12.58 ps=6.29
XB_25 X_25 GB_25 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=1
+ ad=0.87 as=1.74 pd=6.29 ps=12.58
.ends
