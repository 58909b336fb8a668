* ----------------------------------------------------------------------------
* prim_sweep_moscap.spice   drawn cell, measured from its layout
* ----------------------------------------------------------------------------
* written by licop.netlist from the layout; a rebuild overwrites it
.subckt prim_sweep_moscap TOP_1 TOP_2 TOP_3 TOP_4 TOP_5 TOP_6 TOP_7 TOP_8
+ TOP_9 TOP_10 TOP_11 TOP_12 TOP_13 TOP_14 TOP_15 TOP_16 TOP_17 TOP_18 TOP_19
+ TOP_20 TOP_21 TOP_22 TOP_23 TOP_24 TOP_25 TOP_26 TOP_27 TOP_28 TOP_29 TOP_30
+ TOP_31 TOP_32 TOP_33 TOP_34 TOP_35 TOP_36 TOP_37 TOP_38 TOP_39 TOP_40 TOP_41
+ TOP_42 TOP_43 TOP_44 TOP_45 TOP_46 TOP_47 TOP_48 TOP_49 TOP_50 TOP_51 TOP_52
+ TOP_53 TOP_54 TOP_55 TOP_56 TOP_57 TOP_58 TOP_59 TOP_60 TOP_61 TOP_62 TOP_63
+ TOP_64 TOP_65 TOP_66 TOP_67 TOP_68 TOP_69 TOP_70 TOP_71 TOP_72 TOP_73 TOP_74
+ TOP_75 TOP_76 TOP_77 TOP_78 TOP_79 TOP_80 TOP_81 TOP_82 TOP_83 TOP_84 TOP_85
+ TOP_86 TOP_87 TOP_88 TOP_89 TOP_90 TOP_91 TOP_92 TOP_93 TOP_94 TOP_95 TOP_96
+ TOP_97 TOP_98 TOP_99 TOP_100 TOP_101 TOP_102 TOP_103 TOP_104 TOP_105 TOP_106
+ TOP_107 TOP_108 TOP_109 TOP_110 TOP_111 TOP_112 TOP_113 TOP_114 TOP_115
+ TOP_116 TOP_117 TOP_118 TOP_119 BOT
XM1_1 BOT TOP_1 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_2 BOT TOP_2 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=2.5 nf=1
+ ad=0.174 as=0.174 pd=1.78 ps=1.78
XM1_3 BOT TOP_3 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=2.3 l=2.5 nf=1
+ ad=0.667 as=0.667 pd=5.18 ps=5.18
XM1_4 BOT TOP_4 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.005 l=2.5 nf=1
+ ad=1.16145 as=1.16145 pd=8.59 ps=8.59
XM1_5 BOT TOP_5 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.01 l=2.5 nf=1
+ ad=1.1629 as=1.1629 pd=8.6 ps=8.6
XM1_6 BOT TOP_6 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.015 l=2.5 nf=1
+ ad=1.16435 as=1.16435 pd=8.61 ps=8.61
XM1_7 BOT TOP_7 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.02 l=2.5 nf=1
+ ad=1.1658 as=1.1658 pd=8.62 ps=8.62
XM1_8 BOT TOP_8 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.025 l=2.5 nf=1
+ ad=1.16725 as=1.16725 pd=8.63 ps=8.63
XM1_9 BOT TOP_9 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.03 l=2.5 nf=1
+ ad=1.1687 as=1.1687 pd=8.64 ps=8.64
XM1_10 BOT TOP_10 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.035 l=2.5 nf=1
+ ad=1.17015 as=1.17015 pd=8.65 ps=8.65
XM1_11 BOT TOP_11 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.04 l=2.5 nf=1
+ ad=1.1716 as=1.1716 pd=8.66 ps=8.66
XM1_12 BOT TOP_12 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.045 l=2.5 nf=1
+ ad=1.17305 as=1.17305 pd=8.67 ps=8.67
XM1_13 BOT TOP_13 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.05 l=2.5 nf=1
+ ad=1.1745 as=1.1745 pd=8.68 ps=8.68
XM1_14 BOT TOP_14 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.055 l=2.5 nf=1
+ ad=1.17595 as=1.17595 pd=8.69 ps=8.69
XM1_15 BOT TOP_15 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.06 l=2.5 nf=1
+ ad=1.1774 as=1.1774 pd=8.7 ps=8.7
XM1_16 BOT TOP_16 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.065 l=2.5 nf=1
+ ad=1.17885 as=1.17885 pd=8.71 ps=8.71
XM1_17 BOT TOP_17 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.07 l=2.5 nf=1
+ ad=1.1803 as=1.1803 pd=8.72 ps=8.72
XM1_18 BOT TOP_18 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.075 l=2.5 nf=1
+ ad=1.18175 as=1.18175 pd=8.73 ps=8.73
XM1_19 BOT TOP_19 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.08 l=2.5 nf=1
+ ad=1.1832 as=1.1832 pd=8.74 ps=8.74
XM1_20 BOT TOP_20 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.085 l=2.5 nf=1
+ ad=1.18465 as=1.18465 pd=8.75 ps=8.75
XM1_21 BOT TOP_21 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.09 l=2.5 nf=1
+ ad=1.1861 as=1.1861 pd=8.76 ps=8.76
XM1_22 BOT TOP_22 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.095 l=2.5 nf=1
+ ad=1.18755 as=1.18755 pd=8.77 ps=8.77
XM1_23 BOT TOP_23 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.1 l=2.5 nf=1
+ ad=1.189 as=1.189 pd=8.78 ps=8.78
XM1_24 BOT TOP_24 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.105 l=2.5 nf=1
+ ad=1.19045 as=1.19045 pd=8.79 ps=8.79
XM1_25 BOT TOP_25 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.11 l=2.5 nf=1
+ ad=1.1919 as=1.1919 pd=8.8 ps=8.8
XM1_26 BOT TOP_26 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.115 l=2.5 nf=1
+ ad=1.19335 as=1.19335 pd=8.81 ps=8.81
XM1_27 BOT TOP_27 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.12 l=2.5 nf=1
+ ad=1.1948 as=1.1948 pd=8.82 ps=8.82
XM1_28 BOT TOP_28 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.125 l=2.5 nf=1
+ ad=1.19625 as=1.19625 pd=8.83 ps=8.83
XM1_29 BOT TOP_29 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.13 l=2.5 nf=1
+ ad=1.1977 as=1.1977 pd=8.84 ps=8.84
XM1_30 BOT TOP_30 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.135 l=2.5 nf=1
+ ad=1.19915 as=1.19915 pd=8.85 ps=8.85
XM1_31 BOT TOP_31 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.14 l=2.5 nf=1
+ ad=1.2006 as=1.2006 pd=8.86 ps=8.86
XM1_32 BOT TOP_32 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.145 l=2.5 nf=1
+ ad=1.20205 as=1.20205 pd=8.87 ps=8.87
XM1_33 BOT TOP_33 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.15 l=2.5 nf=1
+ ad=1.2035 as=1.2035 pd=8.88 ps=8.88
XM1_34 BOT TOP_34 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.155 l=2.5 nf=1
+ ad=1.20495 as=1.20495 pd=8.89 ps=8.89
XM1_35 BOT TOP_35 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.16 l=2.5 nf=1
+ ad=1.2064 as=1.2064 pd=8.9 ps=8.9
XM1_36 BOT TOP_36 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.165 l=2.5 nf=1
+ ad=1.20785 as=1.20785 pd=8.91 ps=8.91
XM1_37 BOT TOP_37 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.17 l=2.5 nf=1
+ ad=1.2093 as=1.2093 pd=8.92 ps=8.92
XM1_38 BOT TOP_38 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.175 l=2.5 nf=1
+ ad=1.21075 as=1.21075 pd=8.93 ps=8.93
XM1_39 BOT TOP_39 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.18 l=2.5 nf=1
+ ad=1.2122 as=1.2122 pd=8.94 ps=8.94
XM1_40 BOT TOP_40 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.185 l=2.5 nf=1
+ ad=1.21365 as=1.21365 pd=8.95 ps=8.95
XM1_41 BOT TOP_41 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.19 l=2.5 nf=1
+ ad=1.2151 as=1.2151 pd=8.96 ps=8.96
XM1_42 BOT TOP_42 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.195 l=2.5 nf=1
+ ad=1.21655 as=1.21655 pd=8.97 ps=8.97
XM1_43 BOT TOP_43 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2.5 nf=1
+ ad=1.218 as=1.218 pd=8.98 ps=8.98
XM1_44 BOT TOP_44 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.205 l=2.5 nf=1
+ ad=1.21945 as=1.21945 pd=8.99 ps=8.99
XM1_45 BOT TOP_45 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.21 l=2.5 nf=1
+ ad=1.2209 as=1.2209 pd=9 ps=9
XM1_46 BOT TOP_46 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.215 l=2.5 nf=1
+ ad=1.22235 as=1.22235 pd=9.01 ps=9.01
XM1_47 BOT TOP_47 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.22 l=2.5 nf=1
+ ad=1.2238 as=1.2238 pd=9.02 ps=9.02
XM1_48 BOT TOP_48 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.225 l=2.5 nf=1
+ ad=1.22525 as=1.22525 pd=9.03 ps=9.03
XM1_49 BOT TOP_49 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.23 l=2.5 nf=1
+ ad=1.2267 as=1.2267 pd=9.04 ps=9.04
XM1_50 BOT TOP_50 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.235 l=2.5 nf=1
+ ad=1.22815 as=1.22815 pd=9.05 ps=9.05
XM1_51 BOT TOP_51 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.24 l=2.5 nf=1
+ ad=1.2296 as=1.2296 pd=9.06 ps=9.06
XM1_52 BOT TOP_52 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.245 l=2.5 nf=1
+ ad=1.23105 as=1.23105 pd=9.07 ps=9.07
XM1_53 BOT TOP_53 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.25 l=2.5 nf=1
+ ad=1.2325 as=1.2325 pd=9.08 ps=9.08
XM1_54 BOT TOP_54 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.255 l=2.5 nf=1
+ ad=1.23395 as=1.23395 pd=9.09 ps=9.09
XM1_55 BOT TOP_55 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.26 l=2.5 nf=1
+ ad=1.2354 as=1.2354 pd=9.1 ps=9.1
XM1_56 BOT TOP_56 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.265 l=2.5 nf=1
+ ad=1.23685 as=1.23685 pd=9.11 ps=9.11
XM1_57 BOT TOP_57 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.27 l=2.5 nf=1
+ ad=1.2383 as=1.2383 pd=9.12 ps=9.12
XM1_58 BOT TOP_58 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.275 l=2.5 nf=1
+ ad=1.23975 as=1.23975 pd=9.13 ps=9.13
XM1_59 BOT TOP_59 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.28 l=2.5 nf=1
+ ad=1.2412 as=1.2412 pd=9.14 ps=9.14
XM1_60 BOT TOP_60 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.285 l=2.5 nf=1
+ ad=1.24265 as=1.24265 pd=9.15 ps=9.15
XM1_61 BOT TOP_61 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.29 l=2.5 nf=1
+ ad=1.2441 as=1.2441 pd=9.16 ps=9.16
XM1_62 BOT TOP_62 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.295 l=2.5 nf=1
+ ad=1.24555 as=1.24555 pd=9.17 ps=9.17
XM1_63 BOT TOP_63 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.3 l=2.5 nf=1
+ ad=1.247 as=1.247 pd=9.18 ps=9.18
XM1_64 BOT TOP_64 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.305 l=2.5 nf=1
+ ad=1.24845 as=1.24845 pd=9.19 ps=9.19
XM1_65 BOT TOP_65 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.31 l=2.5 nf=1
+ ad=1.2499 as=1.2499 pd=9.2 ps=9.2
XM1_66 BOT TOP_66 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.315 l=2.5 nf=1
+ ad=1.25135 as=1.25135 pd=9.21 ps=9.21
XM1_67 BOT TOP_67 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.32 l=2.5 nf=1
+ ad=1.2528 as=1.2528 pd=9.22 ps=9.22
XM1_68 BOT TOP_68 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.325 l=2.5 nf=1
+ ad=1.25425 as=1.25425 pd=9.23 ps=9.23
XM1_69 BOT TOP_69 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.33 l=2.5 nf=1
+ ad=1.2557 as=1.2557 pd=9.24 ps=9.24
XM1_70 BOT TOP_70 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4.335 l=2.5 nf=1
+ ad=1.25715 as=1.25715 pd=9.25 ps=9.25
XM1_71 BOT TOP_71 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_72 BOT TOP_72 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_73 BOT TOP_73 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_74 BOT TOP_74 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_75 BOT TOP_75 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_76 BOT TOP_76 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_77 BOT TOP_77 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_78 BOT TOP_78 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_79 BOT TOP_79 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_80 BOT TOP_80 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_81 BOT TOP_81 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_82 BOT TOP_82 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_83 BOT TOP_83 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=1 l=5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_84 BOT TOP_84 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=1 l=6 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_85 BOT TOP_85 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_86 BOT TOP_86 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_87 BOT TOP_87 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_88 BOT TOP_88 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=2 l=3 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_89 BOT TOP_89 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_90 BOT TOP_90 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=2 l=5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_91 BOT TOP_91 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=2 l=6 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_92 BOT TOP_92 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1_93 BOT TOP_93 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1_94 BOT TOP_94 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1_95 BOT TOP_95 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1_96 BOT TOP_96 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1_97 BOT TOP_97 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=3 l=5 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1_98 BOT TOP_98 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1_99 BOT TOP_99 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_100 BOT TOP_100 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_101 BOT TOP_101 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_102 BOT TOP_102 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_103 BOT TOP_103 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_104 BOT TOP_104 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4 l=5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_105 BOT TOP_105 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=4 l=6 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_106 BOT TOP_106 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_107 BOT TOP_107 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_108 BOT TOP_108 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_109 BOT TOP_109 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_110 BOT TOP_110 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_111 BOT TOP_111 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_112 BOT TOP_112 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=5 l=6 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_113 BOT TOP_113 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1_114 BOT TOP_114 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1_115 BOT TOP_115 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1_116 BOT TOP_116 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1_117 BOT TOP_117 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1_118 BOT TOP_118 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=6 l=5 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1_119 BOT TOP_119 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
