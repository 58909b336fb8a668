psc_split: row-driver crosstalk into the held differential
* ----------------------------------------------------------------------------
* psc_split.sp   crosstalk of the S1 and PC fall, split VSS rails
* ----------------------------------------------------------------------------
* Written by python tools/make_psc.py.
.include psc_common.inc

* ============================================================================
* Pad routes
* ============================================================================
* Eq. (5) on the kit's met1 (python -m licop.busres): 54.61 ohm per route.
* VBOOST comes from a pump next to each row group, so it has no route.
.param rroute=54.612
RVDD      vdd_rail vddpad    {rroute}
RVPC      vpc      vpcpad    {rroute}
RVRSTL    vrstl    vrstlpad  {rroute}
RVSSA     vssa     0         {rroute}
RVSSB     vssb     0         {rroute}
RVSSC     vssc     0         {rroute}

* ============================================================================
* Column and the rest of a 2000-row column at the pad end
* ============================================================================
XCOL rstin tgin pcin s1in s2in selin rstin tgin pcin s1in s2in selin rstin
+ tgin pcin s1in s2in selin rstin tgin pcin s1in s2in selin rstin tgin pcin
+ s1in s2in selin rstin tgin pcin s1in s2in selin rstin tgin pcin s1in s2in
+ selin rstin tgin pcin s1in s2in selin rstin tgin pcin s1in s2in selin rstin
+ tgin pcin s1in s2in selin rstin tgin pcin s1in s2in selin rstin tgin pcin
+ s1in s2in selin rstin tgin pcin s1in s2in selin rstin tgin pcin s1in s2in
+ selin rstin tgin pcin s1in s2in selin rstin tgin pcin s1in s2in selin rst_0
+ tg_0 pc_0 s1_0 s2_0 sel_0 rst_1 tg_1 pc_1 s1_1 s2_1 sel_1 rst_2 tg_2 pc_2
+ s1_2 s2_2 sel_2 rst_3 tg_3 pc_3 s1_3 s2_3 sel_3 rst_4 tg_4 pc_4 s1_4 s2_4
+ sel_4 rst_5 tg_5 pc_5 s1_5 s2_5 sel_5 rst_6 tg_6 pc_6 s1_6 s2_6 sel_6 rst_7
+ tg_7 pc_7 s1_7 s2_7 sel_7 rst_8 tg_8 pc_8 s1_8 s2_8 sel_8 rst_9 tg_9 pc_9
+ s1_9 s2_9 sel_9 rst_10 tg_10 pc_10 s1_10 s2_10 sel_10 rst_11 tg_11 pc_11
+ s1_11 s2_11 sel_11 rst_12 tg_12 pc_12 s1_12 s2_12 sel_12 rst_13 tg_13 pc_13
+ s1_13 s2_13 sel_13 rst_14 tg_14 pc_14 s1_14 s2_14 sel_14 rst_15 tg_15 pc_15
+ s1_15 s2_15 sel_15 vdd_rail vboost_rail vpc vrstl vssa vssb vssc 0
+ rowdrv16_split
XCOPY rstin tgin pcin s1in s2in selin rst_copy tg_copy pc_copy s1_copy s2_copy
+ sel_copy vdd_rail vboost_rail vpc vrstl vssa vssb vssc 0 rowdrv_copy
Crst_copy   rst_copy   0 {1984*cline}
Ctg_copy    tg_copy    0 {1984*cline}
Cpc_copy    pc_copy    0 {1984*cline}
Cs1_copy    s1_copy    0 {1984*cline}
Cs2_copy    s2_copy    0 {1984*cline}
Csel_copy   sel_copy   0 {1984*cline}
.end
