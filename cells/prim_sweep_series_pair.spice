* ----------------------------------------------------------------------------
* prim_sweep_series_pair.spice   drawn cell, measured from its layout
* ----------------------------------------------------------------------------
* written by licop.netlist from the layout; a rebuild overwrites it
.subckt prim_sweep_series_pair A_1 GA_1 COM_1 GB_1 B_1 A_2 GA_2 COM_2 GB_2 B_2
+ A_3 GA_3 COM_3 GB_3 B_3 A_4 GA_4 COM_4 GB_4 B_4 A_5 GA_5 COM_5 GB_5 B_5 A_6
+ GA_6 COM_6 GB_6 B_6 A_7 GA_7 COM_7 GB_7 B_7 A_8 GA_8 COM_8 GB_8 B_8 A_9 GA_9
+ COM_9 GB_9 B_9 A_10 GA_10 COM_10 GB_10 B_10 A_11 GA_11 COM_11 GB_11 B_11
+ A_12 GA_12 COM_12 GB_12 B_12 A_13 GA_13 COM_13 GB_13 B_13 A_14 GA_14 COM_14
+ GB_14 B_14 A_15 GA_15 COM_15 GB_15 B_15 A_16 GA_16 COM_16 GB_16 B_16 A_17
+ GA_17 COM_17 GB_17 B_17 A_18 GA_18 COM_18 GB_18 B_18 A_19 GA_19 COM_19 GB_19
+ B_19 A_20 GA_20 COM_20 GB_20 B_20 A_21 GA_21 COM_21 GB_21 B_21 A_22 GA_22
+ COM_22 GB_22 B_22 A_23 GA_23 COM_23 GB_23 B_23 A_24 GA_24 COM_24 GB_24 B_24
+ A_25 GA_25 COM_25 GB_25 B_25 A_26 GA_26 COM_26 GB_26 B_26 A_27 GA_27 COM_27
+ GB_27 B_27 A_28 GA_28 COM_28 GB_28 B_28 A_29 GA_29 COM_29 GB_29 B_29 A_30
+ GA_30 COM_30 GB_30 B_30 A_31 GA_31 COM_31 GB_31 B_31 A_32 GA_32 COM_32 GB_32
+ B_32 A_33 GA_33 COM_33 GB_33 B_33 A_34 GA_34 COM_34 GB_34 B_34 A_35 GA_35
+ COM_35 GB_35 B_35 A_36 GA_36 COM_36 GB_36 B_36 A_37 GA_37 COM_37 GB_37 B_37
+ A_38 GA_38 COM_38 GB_38 B_38 A_39 GA_39 COM_39 GB_39 B_39 A_40 GA_40 COM_40
+ GB_40 B_40 A_41 GA_41 COM_41 GB_41 B_41 A_42 GA_42 COM_42 GB_42 B_42 A_43
+ GA_43 COM_43 GB_43 B_43 A_44 GA_44 COM_44 GB_44 B_44 A_45 GA_45 COM_45 GB_45
+ B_45 A_46 GA_46 COM_46 GB_46 B_46 VSS
XA_1 A_1 GA_1 COM_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.16075 pd=1.42 ps=1.365
XB_1 COM_1 GB_1 B_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.16075 as=0.29 pd=1.365 ps=2.58
XA_2 A_2 GA_2 COM_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.30575 pd=1.42 ps=2.365
XB_2 COM_2 GB_2 B_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.30575 as=0.58 pd=2.365 ps=4.58
XA_3 A_3 GA_3 COM_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.59575 pd=1.42 ps=4.365
XB_3 COM_3 GB_3 B_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=0.59575 as=1.16 pd=4.365 ps=8.58
XA_4 A_4 GA_4 COM_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.88575 pd=1.42 ps=6.365
XB_4 COM_4 GB_4 B_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1
+ ad=0.88575 as=1.74 pd=6.365 ps=12.58
XA_5 A_5 GA_5 COM_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.16075 pd=2.58 ps=1.365
XB_5 COM_5 GB_5 B_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.16075 as=0.1218 pd=1.365 ps=1.42
XA_6 A_6 GA_6 COM_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.3275 pd=2.58 ps=2.365
XB_6 COM_6 GB_6 B_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.3275 as=0.58 pd=2.365 ps=4.58
XA_7 A_7 GA_7 COM_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.6175 pd=2.58 ps=4.365
XB_7 COM_7 GB_7 B_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=0.6175 as=1.16 pd=4.365 ps=8.58
XA_8 A_8 GA_8 COM_8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.9075 pd=2.58 ps=6.365
XB_8 COM_8 GB_8 B_8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1
+ ad=0.9075 as=1.74 pd=6.365 ps=12.58
XA_9 A_9 GA_9 COM_9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.30575 pd=4.58 ps=2.365
XB_9 COM_9 GB_9 B_9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.30575 as=0.1218 pd=2.365 ps=1.42
XA_10 A_10 GA_10 COM_10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.3275 pd=4.58 ps=2.365
XB_10 COM_10 GB_10 B_10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.3275 as=0.29 pd=2.365 ps=2.58
XA_11 A_11 GA_11 COM_11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.655 pd=4.58 ps=4.365
XB_11 COM_11 GB_11 B_11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=0.655 as=1.16 pd=4.365 ps=8.58
XA_12 A_12 GA_12 COM_12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.945 pd=4.58 ps=6.365
XB_12 COM_12 GB_12 B_12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1
+ ad=0.945 as=1.74 pd=6.365 ps=12.58
XA_13 A_13 GA_13 COM_13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=0.59575 pd=8.58 ps=4.365
XB_13 COM_13 GB_13 B_13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.59575 as=0.1218 pd=4.365 ps=1.42
XA_14 A_14 GA_14 COM_14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=0.6175 pd=8.58 ps=4.365
XB_14 COM_14 GB_14 B_14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.6175 as=0.29 pd=4.365 ps=2.58
XA_15 A_15 GA_15 COM_15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=0.655 pd=8.58 ps=4.365
XB_15 COM_15 GB_15 B_15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.655 as=0.58 pd=4.365 ps=4.58
XA_16 A_16 GA_16 COM_16 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.02 pd=8.58 ps=6.365
XB_16 COM_16 GB_16 B_16 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1
+ ad=1.02 as=1.74 pd=6.365 ps=12.58
XA_17 A_17 GA_17 COM_17 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1
+ ad=1.74 as=0.88575 pd=12.58 ps=6.365
XB_17 COM_17 GB_17 B_17 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.88575 as=0.1218 pd=6.365 ps=1.42
XA_18 A_18 GA_18 COM_18 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1
+ ad=1.74 as=0.9075 pd=12.58 ps=6.365
XB_18 COM_18 GB_18 B_18 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.9075 as=0.29 pd=6.365 ps=2.58
XA_19 A_19 GA_19 COM_19 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1
+ ad=1.74 as=0.945 pd=12.58 ps=6.365
XB_19 COM_19 GB_19 B_19 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.945 as=0.58 pd=6.365 ps=4.58
XA_20 A_20 GA_20 COM_20 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1
+ ad=1.74 as=1.02 pd=12.58 ps=6.365
XB_20 COM_20 GB_20 B_20 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.02 as=1.16 pd=6.365 ps=8.58
XA_21 A_21 GA_21 COM_21 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.16075 pd=1.42 ps=1.365
XB_21 COM_21 GB_21 B_21 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.16075 as=0.29 pd=1.365 ps=2.58
XA_22 A_22 GA_22 COM_22 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.30575 pd=1.42 ps=2.365
XB_22 COM_22 GB_22 B_22 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.30575 as=0.58 pd=2.365 ps=4.58
XA_23 A_23 GA_23 COM_23 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.59575 pd=1.42 ps=4.365
XB_23 COM_23 GB_23 B_23 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
+ ad=0.59575 as=1.16 pd=4.365 ps=8.58
XA_24 A_24 GA_24 COM_24 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.88575 pd=1.42 ps=6.365
XB_24 COM_24 GB_24 B_24 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 nf=1
+ ad=0.88575 as=1.74 pd=6.365 ps=12.58
XA_25 A_25 GA_25 COM_25 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.16075 pd=2.58 ps=1.365
XB_25 COM_25 GB_25 B_25 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1
+ ad=0.16075 as=0.1218 pd=1.365 ps=1.42
XA_26 A_26 GA_26 COM_26 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.3275 pd=2.58 ps=2.365
XB_26 COM_26 GB_26 B_26 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.3275 as=0.58 pd=2.365 ps=4.58
XA_27 A_27 GA_27 COM_27 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.6175 pd=2.58 ps=4.365
XB_27 COM_27 GB_27 B_27 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
+ ad=0.6175 as=1.16 pd=4.365 ps=8.58
XA_28 A_28 GA_28 COM_28 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.9075 pd=2.58 ps=6.365
XB_28 COM_28 GB_28 B_28 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 nf=1
+ ad=0.9075 as=1.74 pd=6.365 ps=12.58
XA_29 A_29 GA_29 COM_29 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.58 as=0.30575 pd=4.58 ps=2.365
XB_29 COM_29 GB_29 B_29 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1
+ ad=0.30575 as=0.1218 pd=2.365 ps=1.42
XA_30 A_30 GA_30 COM_30 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.58 as=0.3275 pd=4.58 ps=2.365
XB_30 COM_30 GB_30 B_30 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.3275 as=0.29 pd=2.365 ps=2.58
XA_31 A_31 GA_31 COM_31 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.58 as=0.655 pd=4.58 ps=4.365
XB_31 COM_31 GB_31 B_31 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
+ ad=0.655 as=1.16 pd=4.365 ps=8.58
XA_32 A_32 GA_32 COM_32 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.58 as=0.945 pd=4.58 ps=6.365
XB_32 COM_32 GB_32 B_32 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 nf=1
+ ad=0.945 as=1.74 pd=6.365 ps=12.58
XA_33 A_33 GA_33 COM_33 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
+ ad=1.16 as=0.59575 pd=8.58 ps=4.365
XB_33 COM_33 GB_33 B_33 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1
+ ad=0.59575 as=0.1218 pd=4.365 ps=1.42
XA_34 A_34 GA_34 COM_34 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
+ ad=1.16 as=0.6175 pd=8.58 ps=4.365
XB_34 COM_34 GB_34 B_34 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.6175 as=0.29 pd=4.365 ps=2.58
XA_35 A_35 GA_35 COM_35 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
+ ad=1.16 as=0.655 pd=8.58 ps=4.365
XB_35 COM_35 GB_35 B_35 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.655 as=0.58 pd=4.365 ps=4.58
XA_36 A_36 GA_36 COM_36 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
+ ad=1.16 as=1.02 pd=8.58 ps=6.365
XB_36 COM_36 GB_36 B_36 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 nf=1
+ ad=1.02 as=1.74 pd=6.365 ps=12.58
XA_37 A_37 GA_37 COM_37 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 nf=1
+ ad=1.74 as=0.88575 pd=12.58 ps=6.365
XB_37 COM_37 GB_37 B_37 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1
+ ad=0.88575 as=0.1218 pd=6.365 ps=1.42
XA_38 A_38 GA_38 COM_38 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 nf=1
+ ad=1.74 as=0.9075 pd=12.58 ps=6.365
XB_38 COM_38 GB_38 B_38 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.9075 as=0.29 pd=6.365 ps=2.58
XA_39 A_39 GA_39 COM_39 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 nf=1
+ ad=1.74 as=0.945 pd=12.58 ps=6.365
XB_39 COM_39 GB_39 B_39 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.945 as=0.58 pd=6.365 ps=4.58
XA_40 A_40 GA_40 COM_40 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 nf=1
+ ad=1.74 as=1.02 pd=12.58 ps=6.365
XB_40 COM_40 GB_40 B_40 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
+ ad=1.02 as=1.16 pd=6.365 ps=8.58
XA_41 A_41 GA_41 COM_41 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.08715 pd=1.42 ps=0.835
XB_41 COM_41 GB_41 B_41 VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 nf=1
+ ad=0.08715 as=0.1218 pd=0.835 ps=1.42
XA_42 A_42 GA_42 COM_42 VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 nf=1
+ ad=0.1218 as=0.08715 pd=1.42 ps=0.835
XB_42 COM_42 GB_42 B_42 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.08715 as=0.1218 pd=0.835 ps=1.42
XA_43 A_43 GA_43 COM_43 VSS sky130_fd_pr__nfet_05v0_nvt w=1.5 l=1 nf=1
+ ad=0.435 as=0.24375 pd=3.58 ps=1.915
XB_43 COM_43 GB_43 B_43 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1
+ ad=0.24375 as=0.1218 pd=1.915 ps=1.42
XA_44 A_44 GA_44 COM_44 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1
+ ad=0.1218 as=0.24375 pd=1.42 ps=1.915
XB_44 COM_44 GB_44 B_44 VSS sky130_fd_pr__nfet_05v0_nvt w=1.5 l=1 nf=1
+ ad=0.24375 as=0.435 pd=1.915 ps=3.58
XA_45 A_45 GA_45 COM_45 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.6 nf=1
+ ad=0.435 as=0.24375 pd=3.58 ps=1.915
XB_45 COM_45 GB_45 B_45 VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 nf=1
+ ad=0.24375 as=0.1218 pd=1.915 ps=1.42
XA_46 A_46 GA_46 COM_46 VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XB_46 COM_46 GB_46 B_46 VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
.ends
