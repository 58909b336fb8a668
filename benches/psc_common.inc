* ----------------------------------------------------------------------------
* psc_common.inc   pixels, loads, sequence and measures of psc
* ----------------------------------------------------------------------------
* Written by python tools/make_psc.py.

* ============================================================================
* One row's drivers standing for 1984 rows
* ============================================================================
.subckt rowdrv_copy RSTIN TGIN PCIN S1IN S2IN SELIN RST TG PC S1 S2 SEL VDD
+ VBOOST VPC VRSTL VSSA VSSB VSSC VSUB
XRSTN1 rst_inb RSTIN VSSC VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1984
XRSTP1 rst_inb RSTIN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1984
XRSTN2 rst_lsb RSTIN VSSC VSUB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1984
XRSTN3 rst_ls rst_inb VSSC VSUB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1984
XRSTP2 rst_lsb rst_ls VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
+ nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1984
XRSTP3 rst_ls rst_lsb VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
+ nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1984
XRSTP4 RST rst_lsb VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1984
XRSTP5A VRSTL rst_ls RST VBOOST sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1984
XRSTP5B VRSTL rst_ls RST VBOOST sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1984
XTGN1 tg_inb TGIN VSSA VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1984
XTGP1 tg_inb TGIN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29
+ as=0.29 pd=2.58 ps=2.58 m=1984
XTGN2 tg_lsb TGIN VSSA VSUB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1984
XTGN3 tg_ls tg_inb VSSA VSUB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1984
XTGP2 tg_lsb tg_ls VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1984
XTGP3 tg_ls tg_lsb VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1984
XTGP4 TG tg_lsb VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1984
XTGN4 TG tg_lsb VSSA VSUB sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58
+ as=0.58 pd=4.58 ps=4.58 m=1984
XPCN1 pc_a PCIN VSSC VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1984
XPCP1 pc_a PCIN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29
+ as=0.29 pd=2.58 ps=2.58 m=1984
XPCN2 pc_b pc_a VSSC VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1984
XPCP2 pc_b pc_a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29
+ as=0.29 pd=2.58 ps=2.58 m=1984
XPCN3 VPC pc_b PC VSUB sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58
+ as=0.58 pd=4.58 ps=4.58 m=1984
XPCN4 PC pc_a VSSC VSUB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29
+ as=0.29 pd=2.58 ps=2.58 m=1984
XS1N1 s1_a S1IN VSSC VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1984
XS1P1 s1_a S1IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29
+ as=0.29 pd=2.58 ps=2.58 m=1984
XS1P2 S1 s1_a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58
+ as=0.58 pd=4.58 ps=4.58 m=1984
XS1N2 S1 s1_a VSSC VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218
+ as=0.1218 pd=1.42 ps=1.42 m=1984
XS2N1 s2_a S2IN VSSB VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1984
XS2P1 s2_a S2IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29
+ as=0.29 pd=2.58 ps=2.58 m=1984
XS2P2 S2 s2_a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58
+ as=0.58 pd=4.58 ps=4.58 m=1984
XS2N2 S2 s2_a VSSB VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218
+ as=0.1218 pd=1.42 ps=1.42 m=1984
XSELN1 sel_a SELIN VSSC VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1984
XSELP1 sel_a SELIN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29
+ as=0.29 pd=2.58 ps=2.58 m=1984
XSELP2 SEL sel_a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58
+ as=0.58 pd=4.58 ps=4.58 m=1984
XSELN2 SEL sel_a VSSC VSUB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29
+ as=0.29 pd=2.58 ps=2.58 m=1984
.ends rowdrv_copy

* ============================================================================
* Supplies and bias
* ============================================================================
VDDPAD  vddpad   0 {vdd}
VPIX    vddpix   0 {vdd}
VBOOST  vboost_rail 0 {vboost}
VRSTL   vrstlpad 0 2.1
* VPC from a copy of the pixel's sink, buffered onto the rail
IPC     vddpix   vpcref 0.5u
XPCREF  vpcref   vpcref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1
+ ad=0.23325 as=0.1218 pd=1.865 ps=1.42
EVPC    vpcpad   0 vpcref 0 1
.param cline=4p iph=1u iphmid=40n

* ============================================================================
* Pixels and line loads
* ============================================================================
* Pixel a has its S2 on the line. Its twin b has S2 on an ideal source that
* samples the same reset level and sits at 0 V from then on, so the
* difference of the two leaves only the crosstalk on S2. A twin held at 0 V
* throughout keeps no reset level on N2, and then the SEL lines, which
* bounce with group C's rail, reach N2 through SF2 in pixel a alone. Rows 0
* and 15 carry a mid-scale pair (c, d) as well. Each kind of pixel has a
* column of its own with the benches' sink.
* row 0
Crst_0    rst_0    0 {cline}
Ctg_0     tg_0     0 {cline}
Cpc_0     pc_0     0 {cline}
Cs1_0     s1_0     0 {cline}
Cs2_0     s2_0     0 {cline}
Csel_0    sel_0    0 {cline}
Xpa0    rst_0 tg_0 pc_0 s1_0 s2_0 sel_0 cola vddpix 0 pda0 pixel8t
Bpa0    pda0 0 I = {iph} * v(light) * tanh(max(v(pda0), 0) / 0.1)
Xpb0    rst_0 tg_0 pc_0 s1_0 s2twin sel_0 colb vddpix 0 pdb0 pixel8t
Bpb0    pdb0 0 I = {iph} * v(light) * tanh(max(v(pdb0), 0) / 0.1)
Xpc0    rst_0 tg_0 pc_0 s1_0 s2_0 sel_0 colc vddpix 0 pdc0 pixel8t
Bpc0    pdc0 0 I = {iphmid} * v(light) * tanh(max(v(pdc0), 0) / 0.1)
Xpd0    rst_0 tg_0 pc_0 s1_0 s2twin sel_0 cold vddpix 0 pdd0 pixel8t
Bpd0    pdd0 0 I = {iphmid} * v(light) * tanh(max(v(pdd0), 0) / 0.1)
* row 1
Crst_1    rst_1    0 {cline}
Ctg_1     tg_1     0 {cline}
Cpc_1     pc_1     0 {cline}
Cs1_1     s1_1     0 {cline}
Cs2_1     s2_1     0 {cline}
Csel_1    sel_1    0 {cline}
Xpa1    rst_1 tg_1 pc_1 s1_1 s2_1 sel_1 cola vddpix 0 pda1 pixel8t
Bpa1    pda1 0 I = {iph} * v(light) * tanh(max(v(pda1), 0) / 0.1)
Xpb1    rst_1 tg_1 pc_1 s1_1 s2twin sel_1 colb vddpix 0 pdb1 pixel8t
Bpb1    pdb1 0 I = {iph} * v(light) * tanh(max(v(pdb1), 0) / 0.1)
* row 2
Crst_2    rst_2    0 {cline}
Ctg_2     tg_2     0 {cline}
Cpc_2     pc_2     0 {cline}
Cs1_2     s1_2     0 {cline}
Cs2_2     s2_2     0 {cline}
Csel_2    sel_2    0 {cline}
Xpa2    rst_2 tg_2 pc_2 s1_2 s2_2 sel_2 cola vddpix 0 pda2 pixel8t
Bpa2    pda2 0 I = {iph} * v(light) * tanh(max(v(pda2), 0) / 0.1)
Xpb2    rst_2 tg_2 pc_2 s1_2 s2twin sel_2 colb vddpix 0 pdb2 pixel8t
Bpb2    pdb2 0 I = {iph} * v(light) * tanh(max(v(pdb2), 0) / 0.1)
* row 3
Crst_3    rst_3    0 {cline}
Ctg_3     tg_3     0 {cline}
Cpc_3     pc_3     0 {cline}
Cs1_3     s1_3     0 {cline}
Cs2_3     s2_3     0 {cline}
Csel_3    sel_3    0 {cline}
Xpa3    rst_3 tg_3 pc_3 s1_3 s2_3 sel_3 cola vddpix 0 pda3 pixel8t
Bpa3    pda3 0 I = {iph} * v(light) * tanh(max(v(pda3), 0) / 0.1)
Xpb3    rst_3 tg_3 pc_3 s1_3 s2twin sel_3 colb vddpix 0 pdb3 pixel8t
Bpb3    pdb3 0 I = {iph} * v(light) * tanh(max(v(pdb3), 0) / 0.1)
* row 4
Crst_4    rst_4    0 {cline}
Ctg_4     tg_4     0 {cline}
Cpc_4     pc_4     0 {cline}
Cs1_4     s1_4     0 {cline}
Cs2_4     s2_4     0 {cline}
Csel_4    sel_4    0 {cline}
Xpa4    rst_4 tg_4 pc_4 s1_4 s2_4 sel_4 cola vddpix 0 pda4 pixel8t
Bpa4    pda4 0 I = {iph} * v(light) * tanh(max(v(pda4), 0) / 0.1)
Xpb4    rst_4 tg_4 pc_4 s1_4 s2twin sel_4 colb vddpix 0 pdb4 pixel8t
Bpb4    pdb4 0 I = {iph} * v(light) * tanh(max(v(pdb4), 0) / 0.1)
* row 5
Crst_5    rst_5    0 {cline}
Ctg_5     tg_5     0 {cline}
Cpc_5     pc_5     0 {cline}
Cs1_5     s1_5     0 {cline}
Cs2_5     s2_5     0 {cline}
Csel_5    sel_5    0 {cline}
Xpa5    rst_5 tg_5 pc_5 s1_5 s2_5 sel_5 cola vddpix 0 pda5 pixel8t
Bpa5    pda5 0 I = {iph} * v(light) * tanh(max(v(pda5), 0) / 0.1)
Xpb5    rst_5 tg_5 pc_5 s1_5 s2twin sel_5 colb vddpix 0 pdb5 pixel8t
Bpb5    pdb5 0 I = {iph} * v(light) * tanh(max(v(pdb5), 0) / 0.1)
* row 6
Crst_6    rst_6    0 {cline}
Ctg_6     tg_6     0 {cline}
Cpc_6     pc_6     0 {cline}
Cs1_6     s1_6     0 {cline}
Cs2_6     s2_6     0 {cline}
Csel_6    sel_6    0 {cline}
Xpa6    rst_6 tg_6 pc_6 s1_6 s2_6 sel_6 cola vddpix 0 pda6 pixel8t
Bpa6    pda6 0 I = {iph} * v(light) * tanh(max(v(pda6), 0) / 0.1)
Xpb6    rst_6 tg_6 pc_6 s1_6 s2twin sel_6 colb vddpix 0 pdb6 pixel8t
Bpb6    pdb6 0 I = {iph} * v(light) * tanh(max(v(pdb6), 0) / 0.1)
* row 7
Crst_7    rst_7    0 {cline}
Ctg_7     tg_7     0 {cline}
Cpc_7     pc_7     0 {cline}
Cs1_7     s1_7     0 {cline}
Cs2_7     s2_7     0 {cline}
Csel_7    sel_7    0 {cline}
Xpa7    rst_7 tg_7 pc_7 s1_7 s2_7 sel_7 cola vddpix 0 pda7 pixel8t
Bpa7    pda7 0 I = {iph} * v(light) * tanh(max(v(pda7), 0) / 0.1)
Xpb7    rst_7 tg_7 pc_7 s1_7 s2twin sel_7 colb vddpix 0 pdb7 pixel8t
Bpb7    pdb7 0 I = {iph} * v(light) * tanh(max(v(pdb7), 0) / 0.1)
* row 8
Crst_8    rst_8    0 {cline}
Ctg_8     tg_8     0 {cline}
Cpc_8     pc_8     0 {cline}
Cs1_8     s1_8     0 {cline}
Cs2_8     s2_8     0 {cline}
Csel_8    sel_8    0 {cline}
Xpa8    rst_8 tg_8 pc_8 s1_8 s2_8 sel_8 cola vddpix 0 pda8 pixel8t
Bpa8    pda8 0 I = {iph} * v(light) * tanh(max(v(pda8), 0) / 0.1)
Xpb8    rst_8 tg_8 pc_8 s1_8 s2twin sel_8 colb vddpix 0 pdb8 pixel8t
Bpb8    pdb8 0 I = {iph} * v(light) * tanh(max(v(pdb8), 0) / 0.1)
* row 9
Crst_9    rst_9    0 {cline}
Ctg_9     tg_9     0 {cline}
Cpc_9     pc_9     0 {cline}
Cs1_9     s1_9     0 {cline}
Cs2_9     s2_9     0 {cline}
Csel_9    sel_9    0 {cline}
Xpa9    rst_9 tg_9 pc_9 s1_9 s2_9 sel_9 cola vddpix 0 pda9 pixel8t
Bpa9    pda9 0 I = {iph} * v(light) * tanh(max(v(pda9), 0) / 0.1)
Xpb9    rst_9 tg_9 pc_9 s1_9 s2twin sel_9 colb vddpix 0 pdb9 pixel8t
Bpb9    pdb9 0 I = {iph} * v(light) * tanh(max(v(pdb9), 0) / 0.1)
* row 10
Crst_10   rst_10   0 {cline}
Ctg_10    tg_10    0 {cline}
Cpc_10    pc_10    0 {cline}
Cs1_10    s1_10    0 {cline}
Cs2_10    s2_10    0 {cline}
Csel_10   sel_10   0 {cline}
Xpa10   rst_10 tg_10 pc_10 s1_10 s2_10 sel_10 cola vddpix 0 pda10 pixel8t
Bpa10   pda10 0 I = {iph} * v(light) * tanh(max(v(pda10), 0) / 0.1)
Xpb10   rst_10 tg_10 pc_10 s1_10 s2twin sel_10 colb vddpix 0 pdb10 pixel8t
Bpb10   pdb10 0 I = {iph} * v(light) * tanh(max(v(pdb10), 0) / 0.1)
* row 11
Crst_11   rst_11   0 {cline}
Ctg_11    tg_11    0 {cline}
Cpc_11    pc_11    0 {cline}
Cs1_11    s1_11    0 {cline}
Cs2_11    s2_11    0 {cline}
Csel_11   sel_11   0 {cline}
Xpa11   rst_11 tg_11 pc_11 s1_11 s2_11 sel_11 cola vddpix 0 pda11 pixel8t
Bpa11   pda11 0 I = {iph} * v(light) * tanh(max(v(pda11), 0) / 0.1)
Xpb11   rst_11 tg_11 pc_11 s1_11 s2twin sel_11 colb vddpix 0 pdb11 pixel8t
Bpb11   pdb11 0 I = {iph} * v(light) * tanh(max(v(pdb11), 0) / 0.1)
* row 12
Crst_12   rst_12   0 {cline}
Ctg_12    tg_12    0 {cline}
Cpc_12    pc_12    0 {cline}
Cs1_12    s1_12    0 {cline}
Cs2_12    s2_12    0 {cline}
Csel_12   sel_12   0 {cline}
Xpa12   rst_12 tg_12 pc_12 s1_12 s2_12 sel_12 cola vddpix 0 pda12 pixel8t
Bpa12   pda12 0 I = {iph} * v(light) * tanh(max(v(pda12), 0) / 0.1)
Xpb12   rst_12 tg_12 pc_12 s1_12 s2twin sel_12 colb vddpix 0 pdb12 pixel8t
Bpb12   pdb12 0 I = {iph} * v(light) * tanh(max(v(pdb12), 0) / 0.1)
* row 13
Crst_13   rst_13   0 {cline}
Ctg_13    tg_13    0 {cline}
Cpc_13    pc_13    0 {cline}
Cs1_13    s1_13    0 {cline}
Cs2_13    s2_13    0 {cline}
Csel_13   sel_13   0 {cline}
Xpa13   rst_13 tg_13 pc_13 s1_13 s2_13 sel_13 cola vddpix 0 pda13 pixel8t
Bpa13   pda13 0 I = {iph} * v(light) * tanh(max(v(pda13), 0) / 0.1)
Xpb13   rst_13 tg_13 pc_13 s1_13 s2twin sel_13 colb vddpix 0 pdb13 pixel8t
Bpb13   pdb13 0 I = {iph} * v(light) * tanh(max(v(pdb13), 0) / 0.1)
* row 14
Crst_14   rst_14   0 {cline}
Ctg_14    tg_14    0 {cline}
Cpc_14    pc_14    0 {cline}
Cs1_14    s1_14    0 {cline}
Cs2_14    s2_14    0 {cline}
Csel_14   sel_14   0 {cline}
Xpa14   rst_14 tg_14 pc_14 s1_14 s2_14 sel_14 cola vddpix 0 pda14 pixel8t
Bpa14   pda14 0 I = {iph} * v(light) * tanh(max(v(pda14), 0) / 0.1)
Xpb14   rst_14 tg_14 pc_14 s1_14 s2twin sel_14 colb vddpix 0 pdb14 pixel8t
Bpb14   pdb14 0 I = {iph} * v(light) * tanh(max(v(pdb14), 0) / 0.1)
* row 15
Crst_15   rst_15   0 {cline}
Ctg_15    tg_15    0 {cline}
Cpc_15    pc_15    0 {cline}
Cs1_15    s1_15    0 {cline}
Cs2_15    s2_15    0 {cline}
Csel_15   sel_15   0 {cline}
Xpa15   rst_15 tg_15 pc_15 s1_15 s2_15 sel_15 cola vddpix 0 pda15 pixel8t
Bpa15   pda15 0 I = {iph} * v(light) * tanh(max(v(pda15), 0) / 0.1)
Xpb15   rst_15 tg_15 pc_15 s1_15 s2twin sel_15 colb vddpix 0 pdb15 pixel8t
Bpb15   pdb15 0 I = {iph} * v(light) * tanh(max(v(pdb15), 0) / 0.1)
Xpc15   rst_15 tg_15 pc_15 s1_15 s2_15 sel_15 colc vddpix 0 pdc15 pixel8t
Bpc15   pdc15 0 I = {iphmid} * v(light) * tanh(max(v(pdc15), 0) / 0.1)
Xpd15   rst_15 tg_15 pc_15 s1_15 s2twin sel_15 cold vddpix 0 pdd15 pixel8t
Bpd15   pdd15 0 I = {iphmid} * v(light) * tanh(max(v(pdd15), 0) / 0.1)
ICOL    vddpix   cref 0.5u
XCOLREF cref     cref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XSINKa  cola     cref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XSINKb  colb     cref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XSINKc  colc     cref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XSINKd  cold     cref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* ============================================================================
* Sequence
* ============================================================================
* Times in us: PD reset 0.05 to 0.9, exposure 1 to 2.5, FD reset to 3,
* reset sample from 3.1 with S2 falling at 4.6, transfer 9.6 to 10.4, then
* S1 and PC fall together at 15.5. The 3.3 V logic inputs switch in 2 ns.
* Under the shared rail the loaded S2 lines take about 4 us to fall below
* 50 mV, and the TG lines' fall at the end of transfer lifts them again, so
* both waits are long enough for either variant.
VLIGHT  light 0 PWL(0 0 1u 0 1.01u 1 2.5u 1 2.51u 0)
VRSTIN  rstin 0 PWL(0 0 50n 0 52n {vdd} 3u {vdd} 3.002u 0)
VTGIN   tgin  0 PWL(0 0 50n 0 52n {vdd} 0.9u {vdd} 0.902u 0 9.6u 0 9.602u {vdd}
+ 10.4u {vdd} 10.402u 0)
VPCIN   pcin  0 PWL(0 0 3.1u 0 3.102u {vdd} 15.5u {vdd} 15.502u 0)
VS1IN   s1in  0 PWL(0 0 3.1u 0 3.102u {vdd} 15.5u {vdd} 15.502u 0)
VS2IN   s2in  0 PWL(0 0 3.1u 0 3.102u {vdd} 4.6u {vdd} 4.602u 0)
VS2TWIN s2twin 0 PWL(0 0 3.1u 0 3.11u {vdd} 4.6u {vdd} 4.65u 0)
VSELIN  selin 0 0

* ============================================================================
* Measures
* ============================================================================
* KLU, and a 50 ns step cap. On the extracted split column at tt, 27 C the
* cap moved no figure by more than 0.01 mV against 10 ns, and the run took
* 59 s against 89 s.
.option klu
.control
tran 1n 16.55u 0 50n
meas tran an10_0 find v(xpa0.n1) at=15.49u
meas tran an11_0 find v(xpa0.n1) at=16.5u
meas tran an20_0 find v(xpa0.n2) at=15.49u
meas tran an21_0 find v(xpa0.n2) at=16.5u
meas tran bn10_0 find v(xpb0.n1) at=15.49u
meas tran bn11_0 find v(xpb0.n1) at=16.5u
meas tran bn20_0 find v(xpb0.n2) at=15.49u
meas tran bn21_0 find v(xpb0.n2) at=16.5u
meas tran s2base_0 find v(s2_0) at=15.49u
meas tran s2peak_0 max v(s2_0) from=15.49u to=16.5u
meas tran s2transfer_0 find v(s2_0) at=9.6u
meas tran s2edge_0 max v(s2_0) from=15.3u to=15.49u
meas tran an2t_0 find v(xpa0.n2) at=9.6u
meas tran bn2t_0 find v(xpb0.n2) at=9.6u
meas tran an10_1 find v(xpa1.n1) at=15.49u
meas tran an11_1 find v(xpa1.n1) at=16.5u
meas tran an20_1 find v(xpa1.n2) at=15.49u
meas tran an21_1 find v(xpa1.n2) at=16.5u
meas tran bn10_1 find v(xpb1.n1) at=15.49u
meas tran bn11_1 find v(xpb1.n1) at=16.5u
meas tran bn20_1 find v(xpb1.n2) at=15.49u
meas tran bn21_1 find v(xpb1.n2) at=16.5u
meas tran s2base_1 find v(s2_1) at=15.49u
meas tran s2peak_1 max v(s2_1) from=15.49u to=16.5u
meas tran s2transfer_1 find v(s2_1) at=9.6u
meas tran s2edge_1 max v(s2_1) from=15.3u to=15.49u
meas tran an2t_1 find v(xpa1.n2) at=9.6u
meas tran bn2t_1 find v(xpb1.n2) at=9.6u
meas tran an10_2 find v(xpa2.n1) at=15.49u
meas tran an11_2 find v(xpa2.n1) at=16.5u
meas tran an20_2 find v(xpa2.n2) at=15.49u
meas tran an21_2 find v(xpa2.n2) at=16.5u
meas tran bn10_2 find v(xpb2.n1) at=15.49u
meas tran bn11_2 find v(xpb2.n1) at=16.5u
meas tran bn20_2 find v(xpb2.n2) at=15.49u
meas tran bn21_2 find v(xpb2.n2) at=16.5u
meas tran s2base_2 find v(s2_2) at=15.49u
meas tran s2peak_2 max v(s2_2) from=15.49u to=16.5u
meas tran s2transfer_2 find v(s2_2) at=9.6u
meas tran s2edge_2 max v(s2_2) from=15.3u to=15.49u
meas tran an2t_2 find v(xpa2.n2) at=9.6u
meas tran bn2t_2 find v(xpb2.n2) at=9.6u
meas tran an10_3 find v(xpa3.n1) at=15.49u
meas tran an11_3 find v(xpa3.n1) at=16.5u
meas tran an20_3 find v(xpa3.n2) at=15.49u
meas tran an21_3 find v(xpa3.n2) at=16.5u
meas tran bn10_3 find v(xpb3.n1) at=15.49u
meas tran bn11_3 find v(xpb3.n1) at=16.5u
meas tran bn20_3 find v(xpb3.n2) at=15.49u
meas tran bn21_3 find v(xpb3.n2) at=16.5u
meas tran s2base_3 find v(s2_3) at=15.49u
meas tran s2peak_3 max v(s2_3) from=15.49u to=16.5u
meas tran s2transfer_3 find v(s2_3) at=9.6u
meas tran s2edge_3 max v(s2_3) from=15.3u to=15.49u
meas tran an2t_3 find v(xpa3.n2) at=9.6u
meas tran bn2t_3 find v(xpb3.n2) at=9.6u
meas tran an10_4 find v(xpa4.n1) at=15.49u
meas tran an11_4 find v(xpa4.n1) at=16.5u
meas tran an20_4 find v(xpa4.n2) at=15.49u
meas tran an21_4 find v(xpa4.n2) at=16.5u
meas tran bn10_4 find v(xpb4.n1) at=15.49u
meas tran bn11_4 find v(xpb4.n1) at=16.5u
meas tran bn20_4 find v(xpb4.n2) at=15.49u
meas tran bn21_4 find v(xpb4.n2) at=16.5u
meas tran s2base_4 find v(s2_4) at=15.49u
meas tran s2peak_4 max v(s2_4) from=15.49u to=16.5u
meas tran s2transfer_4 find v(s2_4) at=9.6u
meas tran s2edge_4 max v(s2_4) from=15.3u to=15.49u
meas tran an2t_4 find v(xpa4.n2) at=9.6u
meas tran bn2t_4 find v(xpb4.n2) at=9.6u
meas tran an10_5 find v(xpa5.n1) at=15.49u
meas tran an11_5 find v(xpa5.n1) at=16.5u
meas tran an20_5 find v(xpa5.n2) at=15.49u
meas tran an21_5 find v(xpa5.n2) at=16.5u
meas tran bn10_5 find v(xpb5.n1) at=15.49u
meas tran bn11_5 find v(xpb5.n1) at=16.5u
meas tran bn20_5 find v(xpb5.n2) at=15.49u
meas tran bn21_5 find v(xpb5.n2) at=16.5u
meas tran s2base_5 find v(s2_5) at=15.49u
meas tran s2peak_5 max v(s2_5) from=15.49u to=16.5u
meas tran s2transfer_5 find v(s2_5) at=9.6u
meas tran s2edge_5 max v(s2_5) from=15.3u to=15.49u
meas tran an2t_5 find v(xpa5.n2) at=9.6u
meas tran bn2t_5 find v(xpb5.n2) at=9.6u
meas tran an10_6 find v(xpa6.n1) at=15.49u
meas tran an11_6 find v(xpa6.n1) at=16.5u
meas tran an20_6 find v(xpa6.n2) at=15.49u
meas tran an21_6 find v(xpa6.n2) at=16.5u
meas tran bn10_6 find v(xpb6.n1) at=15.49u
meas tran bn11_6 find v(xpb6.n1) at=16.5u
meas tran bn20_6 find v(xpb6.n2) at=15.49u
meas tran bn21_6 find v(xpb6.n2) at=16.5u
meas tran s2base_6 find v(s2_6) at=15.49u
meas tran s2peak_6 max v(s2_6) from=15.49u to=16.5u
meas tran s2transfer_6 find v(s2_6) at=9.6u
meas tran s2edge_6 max v(s2_6) from=15.3u to=15.49u
meas tran an2t_6 find v(xpa6.n2) at=9.6u
meas tran bn2t_6 find v(xpb6.n2) at=9.6u
meas tran an10_7 find v(xpa7.n1) at=15.49u
meas tran an11_7 find v(xpa7.n1) at=16.5u
meas tran an20_7 find v(xpa7.n2) at=15.49u
meas tran an21_7 find v(xpa7.n2) at=16.5u
meas tran bn10_7 find v(xpb7.n1) at=15.49u
meas tran bn11_7 find v(xpb7.n1) at=16.5u
meas tran bn20_7 find v(xpb7.n2) at=15.49u
meas tran bn21_7 find v(xpb7.n2) at=16.5u
meas tran s2base_7 find v(s2_7) at=15.49u
meas tran s2peak_7 max v(s2_7) from=15.49u to=16.5u
meas tran s2transfer_7 find v(s2_7) at=9.6u
meas tran s2edge_7 max v(s2_7) from=15.3u to=15.49u
meas tran an2t_7 find v(xpa7.n2) at=9.6u
meas tran bn2t_7 find v(xpb7.n2) at=9.6u
meas tran an10_8 find v(xpa8.n1) at=15.49u
meas tran an11_8 find v(xpa8.n1) at=16.5u
meas tran an20_8 find v(xpa8.n2) at=15.49u
meas tran an21_8 find v(xpa8.n2) at=16.5u
meas tran bn10_8 find v(xpb8.n1) at=15.49u
meas tran bn11_8 find v(xpb8.n1) at=16.5u
meas tran bn20_8 find v(xpb8.n2) at=15.49u
meas tran bn21_8 find v(xpb8.n2) at=16.5u
meas tran s2base_8 find v(s2_8) at=15.49u
meas tran s2peak_8 max v(s2_8) from=15.49u to=16.5u
meas tran s2transfer_8 find v(s2_8) at=9.6u
meas tran s2edge_8 max v(s2_8) from=15.3u to=15.49u
meas tran an2t_8 find v(xpa8.n2) at=9.6u
meas tran bn2t_8 find v(xpb8.n2) at=9.6u
meas tran an10_9 find v(xpa9.n1) at=15.49u
meas tran an11_9 find v(xpa9.n1) at=16.5u
meas tran an20_9 find v(xpa9.n2) at=15.49u
meas tran an21_9 find v(xpa9.n2) at=16.5u
meas tran bn10_9 find v(xpb9.n1) at=15.49u
meas tran bn11_9 find v(xpb9.n1) at=16.5u
meas tran bn20_9 find v(xpb9.n2) at=15.49u
meas tran bn21_9 find v(xpb9.n2) at=16.5u
meas tran s2base_9 find v(s2_9) at=15.49u
meas tran s2peak_9 max v(s2_9) from=15.49u to=16.5u
meas tran s2transfer_9 find v(s2_9) at=9.6u
meas tran s2edge_9 max v(s2_9) from=15.3u to=15.49u
meas tran an2t_9 find v(xpa9.n2) at=9.6u
meas tran bn2t_9 find v(xpb9.n2) at=9.6u
meas tran an10_10 find v(xpa10.n1) at=15.49u
meas tran an11_10 find v(xpa10.n1) at=16.5u
meas tran an20_10 find v(xpa10.n2) at=15.49u
meas tran an21_10 find v(xpa10.n2) at=16.5u
meas tran bn10_10 find v(xpb10.n1) at=15.49u
meas tran bn11_10 find v(xpb10.n1) at=16.5u
meas tran bn20_10 find v(xpb10.n2) at=15.49u
meas tran bn21_10 find v(xpb10.n2) at=16.5u
meas tran s2base_10 find v(s2_10) at=15.49u
meas tran s2peak_10 max v(s2_10) from=15.49u to=16.5u
meas tran s2transfer_10 find v(s2_10) at=9.6u
meas tran s2edge_10 max v(s2_10) from=15.3u to=15.49u
meas tran an2t_10 find v(xpa10.n2) at=9.6u
meas tran bn2t_10 find v(xpb10.n2) at=9.6u
meas tran an10_11 find v(xpa11.n1) at=15.49u
meas tran an11_11 find v(xpa11.n1) at=16.5u
meas tran an20_11 find v(xpa11.n2) at=15.49u
meas tran an21_11 find v(xpa11.n2) at=16.5u
meas tran bn10_11 find v(xpb11.n1) at=15.49u
meas tran bn11_11 find v(xpb11.n1) at=16.5u
meas tran bn20_11 find v(xpb11.n2) at=15.49u
meas tran bn21_11 find v(xpb11.n2) at=16.5u
meas tran s2base_11 find v(s2_11) at=15.49u
meas tran s2peak_11 max v(s2_11) from=15.49u to=16.5u
meas tran s2transfer_11 find v(s2_11) at=9.6u
meas tran s2edge_11 max v(s2_11) from=15.3u to=15.49u
meas tran an2t_11 find v(xpa11.n2) at=9.6u
meas tran bn2t_11 find v(xpb11.n2) at=9.6u
meas tran an10_12 find v(xpa12.n1) at=15.49u
meas tran an11_12 find v(xpa12.n1) at=16.5u
meas tran an20_12 find v(xpa12.n2) at=15.49u
meas tran an21_12 find v(xpa12.n2) at=16.5u
meas tran bn10_12 find v(xpb12.n1) at=15.49u
meas tran bn11_12 find v(xpb12.n1) at=16.5u
meas tran bn20_12 find v(xpb12.n2) at=15.49u
meas tran bn21_12 find v(xpb12.n2) at=16.5u
meas tran s2base_12 find v(s2_12) at=15.49u
meas tran s2peak_12 max v(s2_12) from=15.49u to=16.5u
meas tran s2transfer_12 find v(s2_12) at=9.6u
meas tran s2edge_12 max v(s2_12) from=15.3u to=15.49u
meas tran an2t_12 find v(xpa12.n2) at=9.6u
meas tran bn2t_12 find v(xpb12.n2) at=9.6u
meas tran an10_13 find v(xpa13.n1) at=15.49u
meas tran an11_13 find v(xpa13.n1) at=16.5u
meas tran an20_13 find v(xpa13.n2) at=15.49u
meas tran an21_13 find v(xpa13.n2) at=16.5u
meas tran bn10_13 find v(xpb13.n1) at=15.49u
meas tran bn11_13 find v(xpb13.n1) at=16.5u
meas tran bn20_13 find v(xpb13.n2) at=15.49u
meas tran bn21_13 find v(xpb13.n2) at=16.5u
meas tran s2base_13 find v(s2_13) at=15.49u
meas tran s2peak_13 max v(s2_13) from=15.49u to=16.5u
meas tran s2transfer_13 find v(s2_13) at=9.6u
meas tran s2edge_13 max v(s2_13) from=15.3u to=15.49u
meas tran an2t_13 find v(xpa13.n2) at=9.6u
meas tran bn2t_13 find v(xpb13.n2) at=9.6u
meas tran an10_14 find v(xpa14.n1) at=15.49u
meas tran an11_14 find v(xpa14.n1) at=16.5u
meas tran an20_14 find v(xpa14.n2) at=15.49u
meas tran an21_14 find v(xpa14.n2) at=16.5u
meas tran bn10_14 find v(xpb14.n1) at=15.49u
meas tran bn11_14 find v(xpb14.n1) at=16.5u
meas tran bn20_14 find v(xpb14.n2) at=15.49u
meas tran bn21_14 find v(xpb14.n2) at=16.5u
meas tran s2base_14 find v(s2_14) at=15.49u
meas tran s2peak_14 max v(s2_14) from=15.49u to=16.5u
meas tran s2transfer_14 find v(s2_14) at=9.6u
meas tran s2edge_14 max v(s2_14) from=15.3u to=15.49u
meas tran an2t_14 find v(xpa14.n2) at=9.6u
meas tran bn2t_14 find v(xpb14.n2) at=9.6u
meas tran an10_15 find v(xpa15.n1) at=15.49u
meas tran an11_15 find v(xpa15.n1) at=16.5u
meas tran an20_15 find v(xpa15.n2) at=15.49u
meas tran an21_15 find v(xpa15.n2) at=16.5u
meas tran bn10_15 find v(xpb15.n1) at=15.49u
meas tran bn11_15 find v(xpb15.n1) at=16.5u
meas tran bn20_15 find v(xpb15.n2) at=15.49u
meas tran bn21_15 find v(xpb15.n2) at=16.5u
meas tran s2base_15 find v(s2_15) at=15.49u
meas tran s2peak_15 max v(s2_15) from=15.49u to=16.5u
meas tran s2transfer_15 find v(s2_15) at=9.6u
meas tran s2edge_15 max v(s2_15) from=15.3u to=15.49u
meas tran an2t_15 find v(xpa15.n2) at=9.6u
meas tran bn2t_15 find v(xpb15.n2) at=9.6u
meas tran cn10_0 find v(xpc0.n1) at=15.49u
meas tran cn11_0 find v(xpc0.n1) at=16.5u
meas tran cn20_0 find v(xpc0.n2) at=15.49u
meas tran cn21_0 find v(xpc0.n2) at=16.5u
meas tran dn10_0 find v(xpd0.n1) at=15.49u
meas tran dn11_0 find v(xpd0.n1) at=16.5u
meas tran dn20_0 find v(xpd0.n2) at=15.49u
meas tran dn21_0 find v(xpd0.n2) at=16.5u
meas tran cn10_15 find v(xpc15.n1) at=15.49u
meas tran cn11_15 find v(xpc15.n1) at=16.5u
meas tran cn20_15 find v(xpc15.n2) at=15.49u
meas tran cn21_15 find v(xpc15.n2) at=16.5u
meas tran dn10_15 find v(xpd15.n1) at=15.49u
meas tran dn11_15 find v(xpd15.n1) at=16.5u
meas tran dn20_15 find v(xpd15.n2) at=15.49u
meas tran dn21_15 find v(xpd15.n2) at=16.5u
meas tran ivrstl_peak max i(VRSTL) from=2.9u to=4.6u
meas tran ivboost avg i(VBOOST) from=14.5u to=15.49u
meas tran s1_row0_after find v(s1_0) at=16.5u

let atten_mv = 0
let atten_pct = 0
let spike_mv = 0
let loss_mid_mv = 0
let worst_row = -1
let s2_at_transfer_mv = 0
let n1_least = 10
let n1_most = -10
let n2_least = 10
let loss_transfer_mv = 0
let s2_before_edge_mv = 0
let change_0 = (an21_0 - an11_0) - (an20_0 - an10_0)
let twin_0 = (bn21_0 - bn11_0) - (bn20_0 - bn10_0)
let loss_0 = 1000 * abs(change_0 - twin_0)
if loss_0 > atten_mv
  let atten_mv = loss_0
  let atten_pct = 100 * loss_0 / (1000 * (bn21_0 - bn11_0))
  let worst_row = 0
end
if 1000 * (s2peak_0 - s2base_0) > spike_mv
  let spike_mv = 1000 * (s2peak_0 - s2base_0)
end
if 1000 * s2transfer_0 > s2_at_transfer_mv
  let s2_at_transfer_mv = 1000 * s2transfer_0
end
if an10_0 < n1_least
  let n1_least = an10_0
end
if an10_0 > n1_most
  let n1_most = an10_0
end
if bn20_0 < n2_least
  let n2_least = bn20_0
end
let early_0 = 1000 * abs((an20_0 - bn20_0) - (an2t_0 - bn2t_0))
if early_0 > loss_transfer_mv
  let loss_transfer_mv = early_0
end
if 1000 * s2edge_0 > s2_before_edge_mv
  let s2_before_edge_mv = 1000 * s2edge_0
end
let change_1 = (an21_1 - an11_1) - (an20_1 - an10_1)
let twin_1 = (bn21_1 - bn11_1) - (bn20_1 - bn10_1)
let loss_1 = 1000 * abs(change_1 - twin_1)
if loss_1 > atten_mv
  let atten_mv = loss_1
  let atten_pct = 100 * loss_1 / (1000 * (bn21_1 - bn11_1))
  let worst_row = 1
end
if 1000 * (s2peak_1 - s2base_1) > spike_mv
  let spike_mv = 1000 * (s2peak_1 - s2base_1)
end
if 1000 * s2transfer_1 > s2_at_transfer_mv
  let s2_at_transfer_mv = 1000 * s2transfer_1
end
if an10_1 < n1_least
  let n1_least = an10_1
end
if an10_1 > n1_most
  let n1_most = an10_1
end
if bn20_1 < n2_least
  let n2_least = bn20_1
end
let early_1 = 1000 * abs((an20_1 - bn20_1) - (an2t_1 - bn2t_1))
if early_1 > loss_transfer_mv
  let loss_transfer_mv = early_1
end
if 1000 * s2edge_1 > s2_before_edge_mv
  let s2_before_edge_mv = 1000 * s2edge_1
end
let change_2 = (an21_2 - an11_2) - (an20_2 - an10_2)
let twin_2 = (bn21_2 - bn11_2) - (bn20_2 - bn10_2)
let loss_2 = 1000 * abs(change_2 - twin_2)
if loss_2 > atten_mv
  let atten_mv = loss_2
  let atten_pct = 100 * loss_2 / (1000 * (bn21_2 - bn11_2))
  let worst_row = 2
end
if 1000 * (s2peak_2 - s2base_2) > spike_mv
  let spike_mv = 1000 * (s2peak_2 - s2base_2)
end
if 1000 * s2transfer_2 > s2_at_transfer_mv
  let s2_at_transfer_mv = 1000 * s2transfer_2
end
if an10_2 < n1_least
  let n1_least = an10_2
end
if an10_2 > n1_most
  let n1_most = an10_2
end
if bn20_2 < n2_least
  let n2_least = bn20_2
end
let early_2 = 1000 * abs((an20_2 - bn20_2) - (an2t_2 - bn2t_2))
if early_2 > loss_transfer_mv
  let loss_transfer_mv = early_2
end
if 1000 * s2edge_2 > s2_before_edge_mv
  let s2_before_edge_mv = 1000 * s2edge_2
end
let change_3 = (an21_3 - an11_3) - (an20_3 - an10_3)
let twin_3 = (bn21_3 - bn11_3) - (bn20_3 - bn10_3)
let loss_3 = 1000 * abs(change_3 - twin_3)
if loss_3 > atten_mv
  let atten_mv = loss_3
  let atten_pct = 100 * loss_3 / (1000 * (bn21_3 - bn11_3))
  let worst_row = 3
end
if 1000 * (s2peak_3 - s2base_3) > spike_mv
  let spike_mv = 1000 * (s2peak_3 - s2base_3)
end
if 1000 * s2transfer_3 > s2_at_transfer_mv
  let s2_at_transfer_mv = 1000 * s2transfer_3
end
if an10_3 < n1_least
  let n1_least = an10_3
end
if an10_3 > n1_most
  let n1_most = an10_3
end
if bn20_3 < n2_least
  let n2_least = bn20_3
end
let early_3 = 1000 * abs((an20_3 - bn20_3) - (an2t_3 - bn2t_3))
if early_3 > loss_transfer_mv
  let loss_transfer_mv = early_3
end
if 1000 * s2edge_3 > s2_before_edge_mv
  let s2_before_edge_mv = 1000 * s2edge_3
end
let change_4 = (an21_4 - an11_4) - (an20_4 - an10_4)
let twin_4 = (bn21_4 - bn11_4) - (bn20_4 - bn10_4)
let loss_4 = 1000 * abs(change_4 - twin_4)
if loss_4 > atten_mv
  let atten_mv = loss_4
  let atten_pct = 100 * loss_4 / (1000 * (bn21_4 - bn11_4))
  let worst_row = 4
end
if 1000 * (s2peak_4 - s2base_4) > spike_mv
  let spike_mv = 1000 * (s2peak_4 - s2base_4)
end
if 1000 * s2transfer_4 > s2_at_transfer_mv
  let s2_at_transfer_mv = 1000 * s2transfer_4
end
if an10_4 < n1_least
  let n1_least = an10_4
end
if an10_4 > n1_most
  let n1_most = an10_4
end
if bn20_4 < n2_least
  let n2_least = bn20_4
end
let early_4 = 1000 * abs((an20_4 - bn20_4) - (an2t_4 - bn2t_4))
if early_4 > loss_transfer_mv
  let loss_transfer_mv = early_4
end
if 1000 * s2edge_4 > s2_before_edge_mv
  let s2_before_edge_mv = 1000 * s2edge_4
end
let change_5 = (an21_5 - an11_5) - (an20_5 - an10_5)
let twin_5 = (bn21_5 - bn11_5) - (bn20_5 - bn10_5)
let loss_5 = 1000 * abs(change_5 - twin_5)
if loss_5 > atten_mv
  let atten_mv = loss_5
  let atten_pct = 100 * loss_5 / (1000 * (bn21_5 - bn11_5))
  let worst_row = 5
end
if 1000 * (s2peak_5 - s2base_5) > spike_mv
  let spike_mv = 1000 * (s2peak_5 - s2base_5)
end
if 1000 * s2transfer_5 > s2_at_transfer_mv
  let s2_at_transfer_mv = 1000 * s2transfer_5
end
if an10_5 < n1_least
  let n1_least = an10_5
end
if an10_5 > n1_most
  let n1_most = an10_5
end
if bn20_5 < n2_least
  let n2_least = bn20_5
end
let early_5 = 1000 * abs((an20_5 - bn20_5) - (an2t_5 - bn2t_5))
if early_5 > loss_transfer_mv
  let loss_transfer_mv = early_5
end
if 1000 * s2edge_5 > s2_before_edge_mv
  let s2_before_edge_mv = 1000 * s2edge_5
end
let change_6 = (an21_6 - an11_6) - (an20_6 - an10_6)
let twin_6 = (bn21_6 - bn11_6) - (bn20_6 - bn10_6)
let loss_6 = 1000 * abs(change_6 - twin_6)
if loss_6 > atten_mv
  let atten_mv = loss_6
  let atten_pct = 100 * loss_6 / (1000 * (bn21_6 - bn11_6))
  let worst_row = 6
end
if 1000 * (s2peak_6 - s2base_6) > spike_mv
  let spike_mv = 1000 * (s2peak_6 - s2base_6)
end
if 1000 * s2transfer_6 > s2_at_transfer_mv
  let s2_at_transfer_mv = 1000 * s2transfer_6
end
if an10_6 < n1_least
  let n1_least = an10_6
end
if an10_6 > n1_most
  let n1_most = an10_6
end
if bn20_6 < n2_least
  let n2_least = bn20_6
end
let early_6 = 1000 * abs((an20_6 - bn20_6) - (an2t_6 - bn2t_6))
if early_6 > loss_transfer_mv
  let loss_transfer_mv = early_6
end
if 1000 * s2edge_6 > s2_before_edge_mv
  let s2_before_edge_mv = 1000 * s2edge_6
end
let change_7 = (an21_7 - an11_7) - (an20_7 - an10_7)
let twin_7 = (bn21_7 - bn11_7) - (bn20_7 - bn10_7)
let loss_7 = 1000 * abs(change_7 - twin_7)
if loss_7 > atten_mv
  let atten_mv = loss_7
  let atten_pct = 100 * loss_7 / (1000 * (bn21_7 - bn11_7))
  let worst_row = 7
end
if 1000 * (s2peak_7 - s2base_7) > spike_mv
  let spike_mv = 1000 * (s2peak_7 - s2base_7)
end
if 1000 * s2transfer_7 > s2_at_transfer_mv
  let s2_at_transfer_mv = 1000 * s2transfer_7
end
if an10_7 < n1_least
  let n1_least = an10_7
end
if an10_7 > n1_most
  let n1_most = an10_7
end
if bn20_7 < n2_least
  let n2_least = bn20_7
end
let early_7 = 1000 * abs((an20_7 - bn20_7) - (an2t_7 - bn2t_7))
if early_7 > loss_transfer_mv
  let loss_transfer_mv = early_7
end
if 1000 * s2edge_7 > s2_before_edge_mv
  let s2_before_edge_mv = 1000 * s2edge_7
end
let change_8 = (an21_8 - an11_8) - (an20_8 - an10_8)
let twin_8 = (bn21_8 - bn11_8) - (bn20_8 - bn10_8)
let loss_8 = 1000 * abs(change_8 - twin_8)
if loss_8 > atten_mv
  let atten_mv = loss_8
  let atten_pct = 100 * loss_8 / (1000 * (bn21_8 - bn11_8))
  let worst_row = 8
end
if 1000 * (s2peak_8 - s2base_8) > spike_mv
  let spike_mv = 1000 * (s2peak_8 - s2base_8)
end
if 1000 * s2transfer_8 > s2_at_transfer_mv
  let s2_at_transfer_mv = 1000 * s2transfer_8
end
if an10_8 < n1_least
  let n1_least = an10_8
end
if an10_8 > n1_most
  let n1_most = an10_8
end
if bn20_8 < n2_least
  let n2_least = bn20_8
end
let early_8 = 1000 * abs((an20_8 - bn20_8) - (an2t_8 - bn2t_8))
if early_8 > loss_transfer_mv
  let loss_transfer_mv = early_8
end
if 1000 * s2edge_8 > s2_before_edge_mv
  let s2_before_edge_mv = 1000 * s2edge_8
end
let change_9 = (an21_9 - an11_9) - (an20_9 - an10_9)
let twin_9 = (bn21_9 - bn11_9) - (bn20_9 - bn10_9)
let loss_9 = 1000 * abs(change_9 - twin_9)
if loss_9 > atten_mv
  let atten_mv = loss_9
  let atten_pct = 100 * loss_9 / (1000 * (bn21_9 - bn11_9))
  let worst_row = 9
end
if 1000 * (s2peak_9 - s2base_9) > spike_mv
  let spike_mv = 1000 * (s2peak_9 - s2base_9)
end
if 1000 * s2transfer_9 > s2_at_transfer_mv
  let s2_at_transfer_mv = 1000 * s2transfer_9
end
if an10_9 < n1_least
  let n1_least = an10_9
end
if an10_9 > n1_most
  let n1_most = an10_9
end
if bn20_9 < n2_least
  let n2_least = bn20_9
end
let early_9 = 1000 * abs((an20_9 - bn20_9) - (an2t_9 - bn2t_9))
if early_9 > loss_transfer_mv
  let loss_transfer_mv = early_9
end
if 1000 * s2edge_9 > s2_before_edge_mv
  let s2_before_edge_mv = 1000 * s2edge_9
end
let change_10 = (an21_10 - an11_10) - (an20_10 - an10_10)
let twin_10 = (bn21_10 - bn11_10) - (bn20_10 - bn10_10)
let loss_10 = 1000 * abs(change_10 - twin_10)
if loss_10 > atten_mv
  let atten_mv = loss_10
  let atten_pct = 100 * loss_10 / (1000 * (bn21_10 - bn11_10))
  let worst_row = 10
end
if 1000 * (s2peak_10 - s2base_10) > spike_mv
  let spike_mv = 1000 * (s2peak_10 - s2base_10)
end
if 1000 * s2transfer_10 > s2_at_transfer_mv
  let s2_at_transfer_mv = 1000 * s2transfer_10
end
if an10_10 < n1_least
  let n1_least = an10_10
end
if an10_10 > n1_most
  let n1_most = an10_10
end
if bn20_10 < n2_least
  let n2_least = bn20_10
end
let early_10 = 1000 * abs((an20_10 - bn20_10) - (an2t_10 - bn2t_10))
if early_10 > loss_transfer_mv
  let loss_transfer_mv = early_10
end
if 1000 * s2edge_10 > s2_before_edge_mv
  let s2_before_edge_mv = 1000 * s2edge_10
end
let change_11 = (an21_11 - an11_11) - (an20_11 - an10_11)
let twin_11 = (bn21_11 - bn11_11) - (bn20_11 - bn10_11)
let loss_11 = 1000 * abs(change_11 - twin_11)
if loss_11 > atten_mv
  let atten_mv = loss_11
  let atten_pct = 100 * loss_11 / (1000 * (bn21_11 - bn11_11))
  let worst_row = 11
end
if 1000 * (s2peak_11 - s2base_11) > spike_mv
  let spike_mv = 1000 * (s2peak_11 - s2base_11)
end
if 1000 * s2transfer_11 > s2_at_transfer_mv
  let s2_at_transfer_mv = 1000 * s2transfer_11
end
if an10_11 < n1_least
  let n1_least = an10_11
end
if an10_11 > n1_most
  let n1_most = an10_11
end
if bn20_11 < n2_least
  let n2_least = bn20_11
end
let early_11 = 1000 * abs((an20_11 - bn20_11) - (an2t_11 - bn2t_11))
if early_11 > loss_transfer_mv
  let loss_transfer_mv = early_11
end
if 1000 * s2edge_11 > s2_before_edge_mv
  let s2_before_edge_mv = 1000 * s2edge_11
end
let change_12 = (an21_12 - an11_12) - (an20_12 - an10_12)
let twin_12 = (bn21_12 - bn11_12) - (bn20_12 - bn10_12)
let loss_12 = 1000 * abs(change_12 - twin_12)
if loss_12 > atten_mv
  let atten_mv = loss_12
  let atten_pct = 100 * loss_12 / (1000 * (bn21_12 - bn11_12))
  let worst_row = 12
end
if 1000 * (s2peak_12 - s2base_12) > spike_mv
  let spike_mv = 1000 * (s2peak_12 - s2base_12)
end
if 1000 * s2transfer_12 > s2_at_transfer_mv
  let s2_at_transfer_mv = 1000 * s2transfer_12
end
if an10_12 < n1_least
  let n1_least = an10_12
end
if an10_12 > n1_most
  let n1_most = an10_12
end
if bn20_12 < n2_least
  let n2_least = bn20_12
end
let early_12 = 1000 * abs((an20_12 - bn20_12) - (an2t_12 - bn2t_12))
if early_12 > loss_transfer_mv
  let loss_transfer_mv = early_12
end
if 1000 * s2edge_12 > s2_before_edge_mv
  let s2_before_edge_mv = 1000 * s2edge_12
end
let change_13 = (an21_13 - an11_13) - (an20_13 - an10_13)
let twin_13 = (bn21_13 - bn11_13) - (bn20_13 - bn10_13)
let loss_13 = 1000 * abs(change_13 - twin_13)
if loss_13 > atten_mv
  let atten_mv = loss_13
  let atten_pct = 100 * loss_13 / (1000 * (bn21_13 - bn11_13))
  let worst_row = 13
end
if 1000 * (s2peak_13 - s2base_13) > spike_mv
  let spike_mv = 1000 * (s2peak_13 - s2base_13)
end
if 1000 * s2transfer_13 > s2_at_transfer_mv
  let s2_at_transfer_mv = 1000 * s2transfer_13
end
if an10_13 < n1_least
  let n1_least = an10_13
end
if an10_13 > n1_most
  let n1_most = an10_13
end
if bn20_13 < n2_least
  let n2_least = bn20_13
end
let early_13 = 1000 * abs((an20_13 - bn20_13) - (an2t_13 - bn2t_13))
if early_13 > loss_transfer_mv
  let loss_transfer_mv = early_13
end
if 1000 * s2edge_13 > s2_before_edge_mv
  let s2_before_edge_mv = 1000 * s2edge_13
end
let change_14 = (an21_14 - an11_14) - (an20_14 - an10_14)
let twin_14 = (bn21_14 - bn11_14) - (bn20_14 - bn10_14)
let loss_14 = 1000 * abs(change_14 - twin_14)
if loss_14 > atten_mv
  let atten_mv = loss_14
  let atten_pct = 100 * loss_14 / (1000 * (bn21_14 - bn11_14))
  let worst_row = 14
end
if 1000 * (s2peak_14 - s2base_14) > spike_mv
  let spike_mv = 1000 * (s2peak_14 - s2base_14)
end
if 1000 * s2transfer_14 > s2_at_transfer_mv
  let s2_at_transfer_mv = 1000 * s2transfer_14
end
if an10_14 < n1_least
  let n1_least = an10_14
end
if an10_14 > n1_most
  let n1_most = an10_14
end
if bn20_14 < n2_least
  let n2_least = bn20_14
end
let early_14 = 1000 * abs((an20_14 - bn20_14) - (an2t_14 - bn2t_14))
if early_14 > loss_transfer_mv
  let loss_transfer_mv = early_14
end
if 1000 * s2edge_14 > s2_before_edge_mv
  let s2_before_edge_mv = 1000 * s2edge_14
end
let change_15 = (an21_15 - an11_15) - (an20_15 - an10_15)
let twin_15 = (bn21_15 - bn11_15) - (bn20_15 - bn10_15)
let loss_15 = 1000 * abs(change_15 - twin_15)
if loss_15 > atten_mv
  let atten_mv = loss_15
  let atten_pct = 100 * loss_15 / (1000 * (bn21_15 - bn11_15))
  let worst_row = 15
end
if 1000 * (s2peak_15 - s2base_15) > spike_mv
  let spike_mv = 1000 * (s2peak_15 - s2base_15)
end
if 1000 * s2transfer_15 > s2_at_transfer_mv
  let s2_at_transfer_mv = 1000 * s2transfer_15
end
if an10_15 < n1_least
  let n1_least = an10_15
end
if an10_15 > n1_most
  let n1_most = an10_15
end
if bn20_15 < n2_least
  let n2_least = bn20_15
end
let early_15 = 1000 * abs((an20_15 - bn20_15) - (an2t_15 - bn2t_15))
if early_15 > loss_transfer_mv
  let loss_transfer_mv = early_15
end
if 1000 * s2edge_15 > s2_before_edge_mv
  let s2_before_edge_mv = 1000 * s2edge_15
end
let midloss_0 = 1000 * abs(((cn21_0 - cn11_0) - (cn20_0 - cn10_0)) - ((dn21_0 - dn11_0) - (dn20_0 - dn10_0)))
if midloss_0 > loss_mid_mv
  let loss_mid_mv = midloss_0
end
let midloss_15 = 1000 * abs(((cn21_15 - cn11_15) - (cn20_15 - cn10_15)) - ((dn21_15 - dn11_15) - (dn20_15 - dn10_15)))
if midloss_15 > loss_mid_mv
  let loss_mid_mv = midloss_15
end
let ivrstl_ma = 1000 * abs(ivrstl_peak)
print worst_row n1_least n1_most n2_least s2_at_transfer_mv s2_before_edge_mv
let ivboost_ua = -1e6 * ivboost
print ivrstl_ma ivboost_ua loss_transfer_mv

let valid = 1
if s2_at_transfer_mv > 50
  echo "sequence check: an S2 line is above 50 mV when transfer starts"
  let valid = 0
end
if (n1_least + 0.1 < 0) | (n1_most > 0.6)
  echo "sequence check: N1 is not at the clamped saturation level"
  let valid = 0
end
if n2_least < 0.9
  echo "sequence check: the twin's N2 holds no reset level above 0.9 V"
  let valid = 0
end
if valid > 0
  print atten_mv atten_pct spike_mv loss_mid_mv
end
.endc
