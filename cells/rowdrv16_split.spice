* ----------------------------------------------------------------------------
* rowdrv16_split.spice   16-row row-driver column, split VSS rails
* ----------------------------------------------------------------------------
* Written by python -m licop.blocks.rowdriver --schematic from the rail
* table of licop/blocks/rowdriver.py; the drivers are cells/rowdrv_row.spice.
.subckt rowdrv16_split
+ RSTIN_0 TGIN_0 PCIN_0 S1IN_0 S2IN_0 SELIN_0 RSTIN_1 TGIN_1 PCIN_1 S1IN_1 S2IN_1 SELIN_1
+ RSTIN_2 TGIN_2 PCIN_2 S1IN_2 S2IN_2 SELIN_2 RSTIN_3 TGIN_3 PCIN_3 S1IN_3 S2IN_3 SELIN_3
+ RSTIN_4 TGIN_4 PCIN_4 S1IN_4 S2IN_4 SELIN_4 RSTIN_5 TGIN_5 PCIN_5 S1IN_5 S2IN_5 SELIN_5
+ RSTIN_6 TGIN_6 PCIN_6 S1IN_6 S2IN_6 SELIN_6 RSTIN_7 TGIN_7 PCIN_7 S1IN_7 S2IN_7 SELIN_7
+ RSTIN_8 TGIN_8 PCIN_8 S1IN_8 S2IN_8 SELIN_8 RSTIN_9 TGIN_9 PCIN_9 S1IN_9 S2IN_9 SELIN_9
+ RSTIN_10 TGIN_10 PCIN_10 S1IN_10 S2IN_10 SELIN_10 RSTIN_11 TGIN_11 PCIN_11 S1IN_11 S2IN_11 SELIN_11
+ RSTIN_12 TGIN_12 PCIN_12 S1IN_12 S2IN_12 SELIN_12 RSTIN_13 TGIN_13 PCIN_13 S1IN_13 S2IN_13 SELIN_13
+ RSTIN_14 TGIN_14 PCIN_14 S1IN_14 S2IN_14 SELIN_14 RSTIN_15 TGIN_15 PCIN_15 S1IN_15 S2IN_15 SELIN_15
+ RST_0 TG_0 PC_0 S1_0 S2_0 SEL_0 RST_1 TG_1 PC_1 S1_1 S2_1 SEL_1
+ RST_2 TG_2 PC_2 S1_2 S2_2 SEL_2 RST_3 TG_3 PC_3 S1_3 S2_3 SEL_3
+ RST_4 TG_4 PC_4 S1_4 S2_4 SEL_4 RST_5 TG_5 PC_5 S1_5 S2_5 SEL_5
+ RST_6 TG_6 PC_6 S1_6 S2_6 SEL_6 RST_7 TG_7 PC_7 S1_7 S2_7 SEL_7
+ RST_8 TG_8 PC_8 S1_8 S2_8 SEL_8 RST_9 TG_9 PC_9 S1_9 S2_9 SEL_9
+ RST_10 TG_10 PC_10 S1_10 S2_10 SEL_10 RST_11 TG_11 PC_11 S1_11 S2_11 SEL_11
+ RST_12 TG_12 PC_12 S1_12 S2_12 SEL_12 RST_13 TG_13 PC_13 S1_13 S2_13 SEL_13
+ RST_14 TG_14 PC_14 S1_14 S2_14 SEL_14 RST_15 TG_15 PC_15 S1_15 S2_15 SEL_15
+ VDD VBOOST VPC VRSTL VSSA VSSB VSSC VSUB

* ============================================================================
* Rows
* ============================================================================
XROW0 RSTIN_0 TGIN_0 PCIN_0 S1IN_0 S2IN_0 SELIN_0 RST_0 TG_0 PC_0 S1_0 S2_0 SEL_0
+ VDD_0 VBOOST_0 VPC_0 VRSTL_0 VSSA_0 VSSB_0 VSSC_0 VSUB rowdrv_row
XROW1 RSTIN_1 TGIN_1 PCIN_1 S1IN_1 S2IN_1 SELIN_1 RST_1 TG_1 PC_1 S1_1 S2_1 SEL_1
+ VDD_1 VBOOST_1 VPC_1 VRSTL_1 VSSA_1 VSSB_1 VSSC_1 VSUB rowdrv_row
XROW2 RSTIN_2 TGIN_2 PCIN_2 S1IN_2 S2IN_2 SELIN_2 RST_2 TG_2 PC_2 S1_2 S2_2 SEL_2
+ VDD_2 VBOOST_2 VPC_2 VRSTL_2 VSSA_2 VSSB_2 VSSC_2 VSUB rowdrv_row
XROW3 RSTIN_3 TGIN_3 PCIN_3 S1IN_3 S2IN_3 SELIN_3 RST_3 TG_3 PC_3 S1_3 S2_3 SEL_3
+ VDD_3 VBOOST_3 VPC_3 VRSTL_3 VSSA_3 VSSB_3 VSSC_3 VSUB rowdrv_row
XROW4 RSTIN_4 TGIN_4 PCIN_4 S1IN_4 S2IN_4 SELIN_4 RST_4 TG_4 PC_4 S1_4 S2_4 SEL_4
+ VDD_4 VBOOST_4 VPC_4 VRSTL_4 VSSA_4 VSSB_4 VSSC_4 VSUB rowdrv_row
XROW5 RSTIN_5 TGIN_5 PCIN_5 S1IN_5 S2IN_5 SELIN_5 RST_5 TG_5 PC_5 S1_5 S2_5 SEL_5
+ VDD_5 VBOOST_5 VPC_5 VRSTL_5 VSSA_5 VSSB_5 VSSC_5 VSUB rowdrv_row
XROW6 RSTIN_6 TGIN_6 PCIN_6 S1IN_6 S2IN_6 SELIN_6 RST_6 TG_6 PC_6 S1_6 S2_6 SEL_6
+ VDD_6 VBOOST_6 VPC_6 VRSTL_6 VSSA_6 VSSB_6 VSSC_6 VSUB rowdrv_row
XROW7 RSTIN_7 TGIN_7 PCIN_7 S1IN_7 S2IN_7 SELIN_7 RST_7 TG_7 PC_7 S1_7 S2_7 SEL_7
+ VDD_7 VBOOST_7 VPC_7 VRSTL_7 VSSA_7 VSSB_7 VSSC_7 VSUB rowdrv_row
XROW8 RSTIN_8 TGIN_8 PCIN_8 S1IN_8 S2IN_8 SELIN_8 RST_8 TG_8 PC_8 S1_8 S2_8 SEL_8
+ VDD_8 VBOOST_8 VPC_8 VRSTL_8 VSSA_8 VSSB_8 VSSC_8 VSUB rowdrv_row
XROW9 RSTIN_9 TGIN_9 PCIN_9 S1IN_9 S2IN_9 SELIN_9 RST_9 TG_9 PC_9 S1_9 S2_9 SEL_9
+ VDD_9 VBOOST_9 VPC_9 VRSTL_9 VSSA_9 VSSB_9 VSSC_9 VSUB rowdrv_row
XROW10 RSTIN_10 TGIN_10 PCIN_10 S1IN_10 S2IN_10 SELIN_10 RST_10 TG_10 PC_10 S1_10 S2_10 SEL_10
+ VDD_10 VBOOST_10 VPC_10 VRSTL_10 VSSA_10 VSSB_10 VSSC_10 VSUB rowdrv_row
XROW11 RSTIN_11 TGIN_11 PCIN_11 S1IN_11 S2IN_11 SELIN_11 RST_11 TG_11 PC_11 S1_11 S2_11 SEL_11
+ VDD_11 VBOOST_11 VPC_11 VRSTL_11 VSSA_11 VSSB_11 VSSC_11 VSUB rowdrv_row
XROW12 RSTIN_12 TGIN_12 PCIN_12 S1IN_12 S2IN_12 SELIN_12 RST_12 TG_12 PC_12 S1_12 S2_12 SEL_12
+ VDD_12 VBOOST_12 VPC_12 VRSTL_12 VSSA_12 VSSB_12 VSSC_12 VSUB rowdrv_row
XROW13 RSTIN_13 TGIN_13 PCIN_13 S1IN_13 S2IN_13 SELIN_13 RST_13 TG_13 PC_13 S1_13 S2_13 SEL_13
+ VDD_13 VBOOST_13 VPC_13 VRSTL_13 VSSA_13 VSSB_13 VSSC_13 VSUB rowdrv_row
XROW14 RSTIN_14 TGIN_14 PCIN_14 S1IN_14 S2IN_14 SELIN_14 RST_14 TG_14 PC_14 S1_14 S2_14 SEL_14
+ VDD_14 VBOOST_14 VPC_14 VRSTL_14 VSSA_14 VSSB_14 VSSC_14 VSUB rowdrv_row
XROW15 RSTIN_15 TGIN_15 PCIN_15 S1IN_15 S2IN_15 SELIN_15 RST_15 TG_15 PC_15 S1_15 S2_15 SEL_15
+ VDD_15 VBOOST_15 VPC_15 VRSTL_15 VSSA_15 VSSB_15 VSSC_15 VSUB rowdrv_row

* ============================================================================
* Rail straps, 13.47 um segments between row nodes
* ============================================================================
RVDD_0  VDD       VDD_0     sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVDD_1  VDD_0     VDD_1     sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVDD_2  VDD_1     VDD_2     sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVDD_3  VDD_2     VDD_3     sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVDD_4  VDD_3     VDD_4     sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVDD_5  VDD_4     VDD_5     sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVDD_6  VDD_5     VDD_6     sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVDD_7  VDD_6     VDD_7     sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVDD_8  VDD_7     VDD_8     sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVDD_9  VDD_8     VDD_9     sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVDD_10 VDD_9     VDD_10    sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVDD_11 VDD_10    VDD_11    sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVDD_12 VDD_11    VDD_12    sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVDD_13 VDD_12    VDD_13    sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVDD_14 VDD_13    VDD_14    sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVDD_15 VDD_14    VDD_15    sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVBOOST_0  VBOOST    VBOOST_0  sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVBOOST_1  VBOOST_0  VBOOST_1  sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVBOOST_2  VBOOST_1  VBOOST_2  sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVBOOST_3  VBOOST_2  VBOOST_3  sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVBOOST_4  VBOOST_3  VBOOST_4  sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVBOOST_5  VBOOST_4  VBOOST_5  sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVBOOST_6  VBOOST_5  VBOOST_6  sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVBOOST_7  VBOOST_6  VBOOST_7  sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVBOOST_8  VBOOST_7  VBOOST_8  sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVBOOST_9  VBOOST_8  VBOOST_9  sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVBOOST_10 VBOOST_9  VBOOST_10 sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVBOOST_11 VBOOST_10 VBOOST_11 sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVBOOST_12 VBOOST_11 VBOOST_12 sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVBOOST_13 VBOOST_12 VBOOST_13 sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVBOOST_14 VBOOST_13 VBOOST_14 sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVBOOST_15 VBOOST_14 VBOOST_15 sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVPC_0  VPC       VPC_0     sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVPC_1  VPC_0     VPC_1     sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVPC_2  VPC_1     VPC_2     sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVPC_3  VPC_2     VPC_3     sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVPC_4  VPC_3     VPC_4     sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVPC_5  VPC_4     VPC_5     sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVPC_6  VPC_5     VPC_6     sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVPC_7  VPC_6     VPC_7     sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVPC_8  VPC_7     VPC_8     sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVPC_9  VPC_8     VPC_9     sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVPC_10 VPC_9     VPC_10    sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVPC_11 VPC_10    VPC_11    sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVPC_12 VPC_11    VPC_12    sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVPC_13 VPC_12    VPC_13    sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVPC_14 VPC_13    VPC_14    sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVPC_15 VPC_14    VPC_15    sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVRSTL_0  VRSTL     VRSTL_0   sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVRSTL_1  VRSTL_0   VRSTL_1   sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVRSTL_2  VRSTL_1   VRSTL_2   sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVRSTL_3  VRSTL_2   VRSTL_3   sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVRSTL_4  VRSTL_3   VRSTL_4   sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVRSTL_5  VRSTL_4   VRSTL_5   sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVRSTL_6  VRSTL_5   VRSTL_6   sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVRSTL_7  VRSTL_6   VRSTL_7   sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVRSTL_8  VRSTL_7   VRSTL_8   sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVRSTL_9  VRSTL_8   VRSTL_9   sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVRSTL_10 VRSTL_9   VRSTL_10  sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVRSTL_11 VRSTL_10  VRSTL_11  sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVRSTL_12 VRSTL_11  VRSTL_12  sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVRSTL_13 VRSTL_12  VRSTL_13  sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVRSTL_14 VRSTL_13  VRSTL_14  sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVRSTL_15 VRSTL_14  VRSTL_15  sky130_fd_pr__res_generic_m1 w=2 l=13.47
RVSSA_0  VSSA      VSSA_0    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSA_1  VSSA_0    VSSA_1    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSA_2  VSSA_1    VSSA_2    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSA_3  VSSA_2    VSSA_3    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSA_4  VSSA_3    VSSA_4    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSA_5  VSSA_4    VSSA_5    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSA_6  VSSA_5    VSSA_6    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSA_7  VSSA_6    VSSA_7    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSA_8  VSSA_7    VSSA_8    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSA_9  VSSA_8    VSSA_9    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSA_10 VSSA_9    VSSA_10   sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSA_11 VSSA_10   VSSA_11   sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSA_12 VSSA_11   VSSA_12   sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSA_13 VSSA_12   VSSA_13   sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSA_14 VSSA_13   VSSA_14   sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSA_15 VSSA_14   VSSA_15   sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSB_0  VSSB      VSSB_0    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSB_1  VSSB_0    VSSB_1    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSB_2  VSSB_1    VSSB_2    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSB_3  VSSB_2    VSSB_3    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSB_4  VSSB_3    VSSB_4    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSB_5  VSSB_4    VSSB_5    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSB_6  VSSB_5    VSSB_6    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSB_7  VSSB_6    VSSB_7    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSB_8  VSSB_7    VSSB_8    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSB_9  VSSB_8    VSSB_9    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSB_10 VSSB_9    VSSB_10   sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSB_11 VSSB_10   VSSB_11   sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSB_12 VSSB_11   VSSB_12   sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSB_13 VSSB_12   VSSB_13   sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSB_14 VSSB_13   VSSB_14   sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSB_15 VSSB_14   VSSB_15   sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSC_0  VSSC      VSSC_0    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSC_1  VSSC_0    VSSC_1    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSC_2  VSSC_1    VSSC_2    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSC_3  VSSC_2    VSSC_3    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSC_4  VSSC_3    VSSC_4    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSC_5  VSSC_4    VSSC_5    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSC_6  VSSC_5    VSSC_6    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSC_7  VSSC_6    VSSC_7    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSC_8  VSSC_7    VSSC_8    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSC_9  VSSC_8    VSSC_9    sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSC_10 VSSC_9    VSSC_10   sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSC_11 VSSC_10   VSSC_11   sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSC_12 VSSC_11   VSSC_12   sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSC_13 VSSC_12   VSSC_13   sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSC_14 VSSC_13   VSSC_14   sky130_fd_pr__res_generic_m1 w=4 l=13.47
RVSSC_15 VSSC_14   VSSC_15   sky130_fd_pr__res_generic_m1 w=4 l=13.47
.ends
