* ----------------------------------------------------------------------------
* prim_sweep_strap.spice   drawn cell, measured from its layout
* ----------------------------------------------------------------------------
* written by licop.netlist from the layout; a rebuild overwrites it
.subckt prim_sweep_strap A1_1 A2_1 B1_1 B2_1 A1_2 A2_2 B1_2 B2_2 A1_3 A2_3
+ B1_3 B2_3 A1_4 A2_4 B1_4 B2_4 A1_5 A2_5 B1_5 B2_5 A1_6 A2_6 B1_6 B2_6 A1_7
+ A2_7 B1_7 B2_7 A1_8 A2_8 B1_8 B2_8 A1_9 A2_9 B1_9 B2_9 A1_10 A2_10 B1_10
+ B2_10 A1_11 A2_11 B1_11 B2_11 A1_12 A2_12 B1_12 B2_12 A1_13 A2_13 B1_13
+ B2_13 A1_14 A2_14 B1_14 B2_14 A1_15 A2_15 B1_15 B2_15 A1_16 A2_16 B1_16
+ B2_16 A1_17 A2_17 B1_17 B2_17 A1_18 A2_18 B1_18 B2_18 A1_19 A2_19 B1_19
+ B2_19 A1_20 A2_20 B1_20 B2_20 A1_21 A2_21 B1_21 B2_21
RA_1 A1_1 A2_1 sky130_fd_pr__res_generic_m1 w=0.14 l=1
RB_1 B1_1 B2_1 sky130_fd_pr__res_generic_m1 w=0.14 l=1
RA_2 A1_2 A2_2 sky130_fd_pr__res_generic_m1 w=0.14 l=4
RB_2 B1_2 B2_2 sky130_fd_pr__res_generic_m1 w=0.14 l=4
RA_3 A1_3 A2_3 sky130_fd_pr__res_generic_m1 w=0.14 l=9
RB_3 B1_3 B2_3 sky130_fd_pr__res_generic_m1 w=0.14 l=9
RA_4 A1_4 A2_4 sky130_fd_pr__res_generic_m1 w=0.14 l=19
RB_4 B1_4 B2_4 sky130_fd_pr__res_generic_m1 w=0.14 l=19
RA_5 A1_5 A2_5 sky130_fd_pr__res_generic_m1 w=0.5 l=1
RB_5 B1_5 B2_5 sky130_fd_pr__res_generic_m1 w=0.5 l=1
RA_6 A1_6 A2_6 sky130_fd_pr__res_generic_m1 w=0.5 l=4
RB_6 B1_6 B2_6 sky130_fd_pr__res_generic_m1 w=0.5 l=4
RA_7 A1_7 A2_7 sky130_fd_pr__res_generic_m1 w=0.5 l=9
RB_7 B1_7 B2_7 sky130_fd_pr__res_generic_m1 w=0.5 l=9
RA_8 A1_8 A2_8 sky130_fd_pr__res_generic_m1 w=0.5 l=19
RB_8 B1_8 B2_8 sky130_fd_pr__res_generic_m1 w=0.5 l=19
RA_9 A1_9 A2_9 sky130_fd_pr__res_generic_m1 w=1 l=1
RB_9 B1_9 B2_9 sky130_fd_pr__res_generic_m1 w=1 l=1
RA_10 A1_10 A2_10 sky130_fd_pr__res_generic_m1 w=1 l=4
RB_10 B1_10 B2_10 sky130_fd_pr__res_generic_m1 w=1 l=4
RA_11 A1_11 A2_11 sky130_fd_pr__res_generic_m1 w=1 l=9
RB_11 B1_11 B2_11 sky130_fd_pr__res_generic_m1 w=1 l=9
RA_12 A1_12 A2_12 sky130_fd_pr__res_generic_m1 w=1 l=19
RB_12 B1_12 B2_12 sky130_fd_pr__res_generic_m1 w=1 l=19
RA_13 A1_13 A2_13 sky130_fd_pr__res_generic_m1 w=2 l=1
RB_13 B1_13 B2_13 sky130_fd_pr__res_generic_m1 w=2 l=1
RA_14 A1_14 A2_14 sky130_fd_pr__res_generic_m1 w=2 l=4
RB_14 B1_14 B2_14 sky130_fd_pr__res_generic_m1 w=2 l=4
RA_15 A1_15 A2_15 sky130_fd_pr__res_generic_m1 w=2 l=9
RB_15 B1_15 B2_15 sky130_fd_pr__res_generic_m1 w=2 l=9
RA_16 A1_16 A2_16 sky130_fd_pr__res_generic_m1 w=2 l=19
RB_16 B1_16 B2_16 sky130_fd_pr__res_generic_m1 w=2 l=19
RA_17 A1_17 A2_17 sky130_fd_pr__res_generic_m1 w=4 l=4
RB_17 B1_17 B2_17 sky130_fd_pr__res_generic_m1 w=4 l=4
RA_18 A1_18 A2_18 sky130_fd_pr__res_generic_m1 w=4 l=9
RB_18 B1_18 B2_18 sky130_fd_pr__res_generic_m1 w=4 l=9
RA_19 A1_19 A2_19 sky130_fd_pr__res_generic_m1 w=4 l=19
RB_19 B1_19 B2_19 sky130_fd_pr__res_generic_m1 w=4 l=19
RA_20 A1_20 A2_20 sky130_fd_pr__res_generic_m1 w=6 l=9
RB_20 B1_20 B2_20 sky130_fd_pr__res_generic_m1 w=6 l=9
RA_21 A1_21 A2_21 sky130_fd_pr__res_generic_m1 w=6 l=19
RB_21 B1_21 B2_21 sky130_fd_pr__res_generic_m1 w=6 l=19
.ends
