* ----------------------------------------------------------------------------
* prim_sweep_switch_pair.spice   drawn cell, measured from its layout
* ----------------------------------------------------------------------------
* written by licop.netlist from the layout; a rebuild overwrites it
.subckt prim_sweep_switch_pair A_1 GA_1 COM_1 GB_1 B_1 A_2 GA_2 COM_2 GB_2 B_2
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
+ B_45 A_46 GA_46 COM_46 GB_46 B_46 A_47 GA_47 COM_47 GB_47 B_47 A_48 GA_48
+ COM_48 GB_48 B_48 A_49 GA_49 COM_49 GB_49 B_49 A_50 GA_50 COM_50 GB_50 B_50
+ A_51 GA_51 COM_51 GB_51 B_51 A_52 GA_52 COM_52 GB_52 B_52 A_53 GA_53 COM_53
+ GB_53 B_53 A_54 GA_54 COM_54 GB_54 B_54 A_55 GA_55 COM_55 GB_55 B_55 A_56
+ GA_56 COM_56 GB_56 B_56 A_57 GA_57 COM_57 GB_57 B_57 A_58 GA_58 COM_58 GB_58
+ B_58 A_59 GA_59 COM_59 GB_59 B_59 A_60 GA_60 COM_60 GB_60 B_60 A_61 GA_61
+ COM_61 GB_61 B_61 A_62 GA_62 COM_62 GB_62 B_62 A_63 GA_63 COM_63 GB_63 B_63
+ A_64 GA_64 COM_64 GB_64 B_64 A_65 GA_65 COM_65 GB_65 B_65 A_66 GA_66 COM_66
+ GB_66 B_66 A_67 GA_67 COM_67 GB_67 B_67 A_68 GA_68 COM_68 GB_68 B_68 A_69
+ GA_69 COM_69 GB_69 B_69 A_70 GA_70 COM_70 GB_70 B_70 A_71 GA_71 COM_71 GB_71
+ B_71 A_72 GA_72 COM_72 GB_72 B_72 A_73 GA_73 COM_73 GB_73 B_73 A_74 GA_74
+ COM_74 GB_74 B_74 A_75 GA_75 COM_75 GB_75 B_75 A_76 GA_76 COM_76 GB_76 B_76
+ A_77 GA_77 COM_77 GB_77 B_77 A_78 GA_78 COM_78 GB_78 B_78 A_79 GA_79 COM_79
+ GB_79 B_79 A_80 GA_80 COM_80 GB_80 B_80 A_81 GA_81 COM_81 GB_81 B_81 A_82
+ GA_82 COM_82 GB_82 B_82 A_83 GA_83 COM_83 GB_83 B_83 A_84 GA_84 COM_84 GB_84
+ B_84 A_85 GA_85 COM_85 GB_85 B_85 A_86 GA_86 COM_86 GB_86 B_86 A_87 GA_87
+ COM_87 GB_87 B_87 A_88 GA_88 COM_88 GB_88 B_88 A_89 GA_89 COM_89 GB_89 B_89
+ A_90 GA_90 COM_90 GB_90 B_90 A_91 GA_91 COM_91 GB_91 B_91 A_92 GA_92 COM_92
+ GB_92 B_92 A_93 GA_93 COM_93 GB_93 B_93 A_94 GA_94 COM_94 GB_94 B_94 A_95
+ GA_95 COM_95 GB_95 B_95 A_96 GA_96 COM_96 GB_96 B_96 A_97 GA_97 COM_97 GB_97
+ B_97 A_98 GA_98 COM_98 GB_98 B_98 A_99 GA_99 COM_99 GB_99 B_99 A_100 GA_100
+ COM_100 GB_100 B_100 A_101 GA_101 COM_101 GB_101 B_101 A_102 GA_102 COM_102
+ GB_102 B_102 A_103 GA_103 COM_103 GB_103 B_103 A_104 GA_104 COM_104 GB_104
+ B_104 A_105 GA_105 COM_105 GB_105 B_105 A_106 GA_106 COM_106 GB_106 B_106
+ A_107 GA_107 COM_107 GB_107 B_107 A_108 GA_108 COM_108 GB_108 B_108 A_109
+ GA_109 COM_109 GB_109 B_109 A_110 GA_110 COM_110 GB_110 B_110 A_111 GA_111
+ COM_111 GB_111 B_111 A_112 GA_112 COM_112 GB_112 B_112 A_113 GA_113 COM_113
+ GB_113 B_113 A_114 GA_114 COM_114 GB_114 B_114 A_115 GA_115 COM_115 GB_115
+ B_115 A_116 GA_116 COM_116 GB_116 B_116 A_117 GA_117 COM_117 GB_117 B_117
+ A_118 GA_118 COM_118 GB_118 B_118 A_119 GA_119 COM_119 GB_119 B_119 A_120
+ GA_120 COM_120 GB_120 B_120 A_121 GA_121 COM_121 GB_121 B_121 A_122 GA_122
+ COM_122 GB_122 B_122 A_123 GA_123 COM_123 GB_123 B_123 A_124 GA_124 COM_124
+ GB_124 B_124 VSS
XA_1 A_1 GA_1 COM_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=1 nf=1
+ ad=0.174 as=0.087 pd=1.78 ps=0.89
XB_1 COM_1 GB_1 B_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=1 nf=1
+ ad=0.087 as=0.174 pd=0.89 ps=1.78
XA_2 A_2 GA_2 COM_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=2 nf=1
+ ad=0.174 as=0.087 pd=1.78 ps=0.89
XB_2 COM_2 GB_2 B_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=2 nf=1
+ ad=0.087 as=0.174 pd=0.89 ps=1.78
XA_3 A_3 GA_3 COM_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.145 pd=2.58 ps=1.29
XB_3 COM_3 GB_3 B_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.145 as=0.29 pd=1.29 ps=2.58
XA_4 A_4 GA_4 COM_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.02 l=1 nf=1
+ ad=0.2958 as=0.1479 pd=2.62 ps=1.31
XB_4 COM_4 GB_4 B_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.02 l=1 nf=1
+ ad=0.1479 as=0.2958 pd=1.31 ps=2.62
XA_5 A_5 GA_5 COM_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.725 l=1 nf=1
+ ad=0.50025 as=0.250125 pd=4.03 ps=2.015
XB_5 COM_5 GB_5 B_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.725 l=1 nf=1
+ ad=0.250125 as=0.50025 pd=2.015 ps=4.03
XA_6 A_6 GA_6 COM_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.72 l=1 nf=1
+ ad=0.7888 as=0.3944 pd=6.02 ps=3.01
XB_6 COM_6 GB_6 B_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.72 l=1 nf=1
+ ad=0.3944 as=0.7888 pd=3.01 ps=6.02
XA_7 A_7 GA_7 COM_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XB_7 COM_7 GB_7 B_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XA_8 A_8 GA_8 COM_8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.425 l=1 nf=1
+ ad=0.12325 as=0.061625 pd=1.43 ps=0.715
XB_8 COM_8 GB_8 B_8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.425 l=1 nf=1
+ ad=0.061625 as=0.12325 pd=0.715 ps=1.43
XA_9 A_9 GA_9 COM_9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.43 l=1 nf=1
+ ad=0.1247 as=0.06235 pd=1.44 ps=0.72
XB_9 COM_9 GB_9 B_9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.43 l=1 nf=1
+ ad=0.06235 as=0.1247 pd=0.72 ps=1.44
XA_10 A_10 GA_10 COM_10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.435 l=1 nf=1
+ ad=0.12615 as=0.063075 pd=1.45 ps=0.725
XB_10 COM_10 GB_10 B_10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.435 l=1 nf=1
+ ad=0.063075 as=0.12615 pd=0.725 ps=1.45
XA_11 A_11 GA_11 COM_11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.44 l=1 nf=1
+ ad=0.1276 as=0.0638 pd=1.46 ps=0.73
XB_11 COM_11 GB_11 B_11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.44 l=1 nf=1
+ ad=0.0638 as=0.1276 pd=0.73 ps=1.46
XA_12 A_12 GA_12 COM_12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.445 l=1 nf=1
+ ad=0.12905 as=0.064525 pd=1.47 ps=0.735
XB_12 COM_12 GB_12 B_12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.445 l=1 nf=1
+ ad=0.064525 as=0.12905 pd=0.735 ps=1.47
XA_13 A_13 GA_13 COM_13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.45 l=1 nf=1
+ ad=0.1305 as=0.06525 pd=1.48 ps=0.74
XB_13 COM_13 GB_13 B_13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.45 l=1 nf=1
+ ad=0.06525 as=0.1305 pd=0.74 ps=1.48
XA_14 A_14 GA_14 COM_14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=1 nf=1
+ ad=0.13195 as=0.065975 pd=1.49 ps=0.745
XB_14 COM_14 GB_14 B_14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=1 nf=1
+ ad=0.065975 as=0.13195 pd=0.745 ps=1.49
XA_15 A_15 GA_15 COM_15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.46 l=1 nf=1
+ ad=0.1334 as=0.0667 pd=1.5 ps=0.75
XB_15 COM_15 GB_15 B_15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.46 l=1 nf=1
+ ad=0.0667 as=0.1334 pd=0.75 ps=1.5
XA_16 A_16 GA_16 COM_16 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.465 l=1 nf=1
+ ad=0.13485 as=0.067425 pd=1.51 ps=0.755
XB_16 COM_16 GB_16 B_16 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.465 l=1 nf=1
+ ad=0.067425 as=0.13485 pd=0.755 ps=1.51
XA_17 A_17 GA_17 COM_17 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.47 l=1 nf=1
+ ad=0.1363 as=0.06815 pd=1.52 ps=0.76
XB_17 COM_17 GB_17 B_17 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.47 l=1 nf=1
+ ad=0.06815 as=0.1363 pd=0.76 ps=1.52
XA_18 A_18 GA_18 COM_18 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.475 l=1 nf=1
+ ad=0.13775 as=0.068875 pd=1.53 ps=0.765
XB_18 COM_18 GB_18 B_18 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.475 l=1 nf=1
+ ad=0.068875 as=0.13775 pd=0.765 ps=1.53
XA_19 A_19 GA_19 COM_19 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=1 nf=1
+ ad=0.1392 as=0.0696 pd=1.54 ps=0.77
XB_19 COM_19 GB_19 B_19 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=1 nf=1
+ ad=0.0696 as=0.1392 pd=0.77 ps=1.54
XA_20 A_20 GA_20 COM_20 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.485 l=1 nf=1
+ ad=0.14065 as=0.070325 pd=1.55 ps=0.775
XB_20 COM_20 GB_20 B_20 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.485 l=1 nf=1
+ ad=0.070325 as=0.14065 pd=0.775 ps=1.55
XA_21 A_21 GA_21 COM_21 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.49 l=1 nf=1
+ ad=0.1421 as=0.07105 pd=1.56 ps=0.78
XB_21 COM_21 GB_21 B_21 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.49 l=1 nf=1
+ ad=0.07105 as=0.1421 pd=0.78 ps=1.56
XA_22 A_22 GA_22 COM_22 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.495 l=1 nf=1
+ ad=0.14355 as=0.071775 pd=1.57 ps=0.785
XB_22 COM_22 GB_22 B_22 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.495 l=1 nf=1
+ ad=0.071775 as=0.14355 pd=0.785 ps=1.57
XA_23 A_23 GA_23 COM_23 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1
+ ad=0.145 as=0.0725 pd=1.58 ps=0.79
XB_23 COM_23 GB_23 B_23 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1
+ ad=0.0725 as=0.145 pd=0.79 ps=1.58
XA_24 A_24 GA_24 COM_24 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.505 l=1 nf=1
+ ad=0.14645 as=0.073225 pd=1.59 ps=0.795
XB_24 COM_24 GB_24 B_24 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.505 l=1 nf=1
+ ad=0.073225 as=0.14645 pd=0.795 ps=1.59
XA_25 A_25 GA_25 COM_25 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.51 l=1 nf=1
+ ad=0.1479 as=0.07395 pd=1.6 ps=0.8
XB_25 COM_25 GB_25 B_25 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.51 l=1 nf=1
+ ad=0.07395 as=0.1479 pd=0.8 ps=1.6
XA_26 A_26 GA_26 COM_26 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.515 l=1 nf=1
+ ad=0.14935 as=0.074675 pd=1.61 ps=0.805
XB_26 COM_26 GB_26 B_26 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.515 l=1 nf=1
+ ad=0.074675 as=0.14935 pd=0.805 ps=1.61
XA_27 A_27 GA_27 COM_27 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.52 l=1 nf=1
+ ad=0.1508 as=0.0754 pd=1.62 ps=0.81
XB_27 COM_27 GB_27 B_27 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.52 l=1 nf=1
+ ad=0.0754 as=0.1508 pd=0.81 ps=1.62
XA_28 A_28 GA_28 COM_28 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.525 l=1 nf=1
+ ad=0.15225 as=0.076125 pd=1.63 ps=0.815
XB_28 COM_28 GB_28 B_28 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.525 l=1 nf=1
+ ad=0.076125 as=0.15225 pd=0.815 ps=1.63
XA_29 A_29 GA_29 COM_29 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.53 l=1 nf=1
+ ad=0.1537 as=0.07685 pd=1.64 ps=0.82
XB_29 COM_29 GB_29 B_29 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.53 l=1 nf=1
+ ad=0.07685 as=0.1537 pd=0.82 ps=1.64
XA_30 A_30 GA_30 COM_30 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.535 l=1 nf=1
+ ad=0.15515 as=0.077575 pd=1.65 ps=0.825
XB_30 COM_30 GB_30 B_30 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.535 l=1 nf=1
+ ad=0.077575 as=0.15515 pd=0.825 ps=1.65
XA_31 A_31 GA_31 COM_31 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.54 l=1 nf=1
+ ad=0.1566 as=0.0783 pd=1.66 ps=0.83
XB_31 COM_31 GB_31 B_31 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.54 l=1 nf=1
+ ad=0.0783 as=0.1566 pd=0.83 ps=1.66
XA_32 A_32 GA_32 COM_32 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.545 l=1 nf=1
+ ad=0.15805 as=0.079025 pd=1.67 ps=0.835
XB_32 COM_32 GB_32 B_32 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.545 l=1 nf=1
+ ad=0.079025 as=0.15805 pd=0.835 ps=1.67
XA_33 A_33 GA_33 COM_33 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=1 nf=1
+ ad=0.1595 as=0.07975 pd=1.68 ps=0.84
XB_33 COM_33 GB_33 B_33 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=1 nf=1
+ ad=0.07975 as=0.1595 pd=0.84 ps=1.68
XA_34 A_34 GA_34 COM_34 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.555 l=1 nf=1
+ ad=0.16095 as=0.080475 pd=1.69 ps=0.845
XB_34 COM_34 GB_34 B_34 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.555 l=1 nf=1
+ ad=0.080475 as=0.16095 pd=0.845 ps=1.69
XA_35 A_35 GA_35 COM_35 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.56 l=1 nf=1
+ ad=0.1624 as=0.0812 pd=1.7 ps=0.85
XB_35 COM_35 GB_35 B_35 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.56 l=1 nf=1
+ ad=0.0812 as=0.1624 pd=0.85 ps=1.7
XA_36 A_36 GA_36 COM_36 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.565 l=1 nf=1
+ ad=0.16385 as=0.081925 pd=1.71 ps=0.855
XB_36 COM_36 GB_36 B_36 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.565 l=1 nf=1
+ ad=0.081925 as=0.16385 pd=0.855 ps=1.71
XA_37 A_37 GA_37 COM_37 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.57 l=1 nf=1
+ ad=0.1653 as=0.08265 pd=1.72 ps=0.86
XB_37 COM_37 GB_37 B_37 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.57 l=1 nf=1
+ ad=0.08265 as=0.1653 pd=0.86 ps=1.72
XA_38 A_38 GA_38 COM_38 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.575 l=1 nf=1
+ ad=0.16675 as=0.083375 pd=1.73 ps=0.865
XB_38 COM_38 GB_38 B_38 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.575 l=1 nf=1
+ ad=0.083375 as=0.16675 pd=0.865 ps=1.73
XA_39 A_39 GA_39 COM_39 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.58 l=1 nf=1
+ ad=0.1682 as=0.0841 pd=1.74 ps=0.87
XB_39 COM_39 GB_39 B_39 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.58 l=1 nf=1
+ ad=0.0841 as=0.1682 pd=0.87 ps=1.74
XA_40 A_40 GA_40 COM_40 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.585 l=1 nf=1
+ ad=0.16965 as=0.084825 pd=1.75 ps=0.875
XB_40 COM_40 GB_40 B_40 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.585 l=1 nf=1
+ ad=0.084825 as=0.16965 pd=0.875 ps=1.75
XA_41 A_41 GA_41 COM_41 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.59 l=1 nf=1
+ ad=0.1711 as=0.08555 pd=1.76 ps=0.88
XB_41 COM_41 GB_41 B_41 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.59 l=1 nf=1
+ ad=0.08555 as=0.1711 pd=0.88 ps=1.76
XA_42 A_42 GA_42 COM_42 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.595 l=1 nf=1
+ ad=0.17255 as=0.086275 pd=1.77 ps=0.885
XB_42 COM_42 GB_42 B_42 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.595 l=1 nf=1
+ ad=0.086275 as=0.17255 pd=0.885 ps=1.77
XA_43 A_43 GA_43 COM_43 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=1 nf=1
+ ad=0.174 as=0.087 pd=1.78 ps=0.89
XB_43 COM_43 GB_43 B_43 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=1 nf=1
+ ad=0.087 as=0.174 pd=0.89 ps=1.78
XA_44 A_44 GA_44 COM_44 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.605 l=1 nf=1
+ ad=0.17545 as=0.087725 pd=1.79 ps=0.895
XB_44 COM_44 GB_44 B_44 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.605 l=1 nf=1
+ ad=0.087725 as=0.17545 pd=0.895 ps=1.79
XA_45 A_45 GA_45 COM_45 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.61 l=1 nf=1
+ ad=0.1769 as=0.08845 pd=1.8 ps=0.9
XB_45 COM_45 GB_45 B_45 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.61 l=1 nf=1
+ ad=0.08845 as=0.1769 pd=0.9 ps=1.8
XA_46 A_46 GA_46 COM_46 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.615 l=1 nf=1
+ ad=0.17835 as=0.089175 pd=1.81 ps=0.905
XB_46 COM_46 GB_46 B_46 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.615 l=1 nf=1
+ ad=0.089175 as=0.17835 pd=0.905 ps=1.81
XA_47 A_47 GA_47 COM_47 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.62 l=1 nf=1
+ ad=0.1798 as=0.0899 pd=1.82 ps=0.91
XB_47 COM_47 GB_47 B_47 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.62 l=1 nf=1
+ ad=0.0899 as=0.1798 pd=0.91 ps=1.82
XA_48 A_48 GA_48 COM_48 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.625 l=1 nf=1
+ ad=0.18125 as=0.090625 pd=1.83 ps=0.915
XB_48 COM_48 GB_48 B_48 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.625 l=1 nf=1
+ ad=0.090625 as=0.18125 pd=0.915 ps=1.83
XA_49 A_49 GA_49 COM_49 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.63 l=1 nf=1
+ ad=0.1827 as=0.09135 pd=1.84 ps=0.92
XB_49 COM_49 GB_49 B_49 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.63 l=1 nf=1
+ ad=0.09135 as=0.1827 pd=0.92 ps=1.84
XA_50 A_50 GA_50 COM_50 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.635 l=1 nf=1
+ ad=0.18415 as=0.092075 pd=1.85 ps=0.925
XB_50 COM_50 GB_50 B_50 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.635 l=1 nf=1
+ ad=0.092075 as=0.18415 pd=0.925 ps=1.85
XA_51 A_51 GA_51 COM_51 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.64 l=1 nf=1
+ ad=0.1856 as=0.0928 pd=1.86 ps=0.93
XB_51 COM_51 GB_51 B_51 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.64 l=1 nf=1
+ ad=0.0928 as=0.1856 pd=0.93 ps=1.86
XA_52 A_52 GA_52 COM_52 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.645 l=1 nf=1
+ ad=0.18705 as=0.093525 pd=1.87 ps=0.935
XB_52 COM_52 GB_52 B_52 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.645 l=1 nf=1
+ ad=0.093525 as=0.18705 pd=0.935 ps=1.87
XA_53 A_53 GA_53 COM_53 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=1 nf=1
+ ad=0.1885 as=0.09425 pd=1.88 ps=0.94
XB_53 COM_53 GB_53 B_53 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=1 nf=1
+ ad=0.09425 as=0.1885 pd=0.94 ps=1.88
XA_54 A_54 GA_54 COM_54 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.655 l=1 nf=1
+ ad=0.18995 as=0.094975 pd=1.89 ps=0.945
XB_54 COM_54 GB_54 B_54 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.655 l=1 nf=1
+ ad=0.094975 as=0.18995 pd=0.945 ps=1.89
XA_55 A_55 GA_55 COM_55 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.66 l=1 nf=1
+ ad=0.1914 as=0.0957 pd=1.9 ps=0.95
XB_55 COM_55 GB_55 B_55 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.66 l=1 nf=1
+ ad=0.0957 as=0.1914 pd=0.95 ps=1.9
XA_56 A_56 GA_56 COM_56 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.665 l=1 nf=1
+ ad=0.19285 as=0.096425 pd=1.91 ps=0.955
XB_56 COM_56 GB_56 B_56 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.665 l=1 nf=1
+ ad=0.096425 as=0.19285 pd=0.955 ps=1.91
XA_57 A_57 GA_57 COM_57 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.67 l=1 nf=1
+ ad=0.1943 as=0.09715 pd=1.92 ps=0.96
XB_57 COM_57 GB_57 B_57 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.67 l=1 nf=1
+ ad=0.09715 as=0.1943 pd=0.96 ps=1.92
XA_58 A_58 GA_58 COM_58 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.675 l=1 nf=1
+ ad=0.19575 as=0.097875 pd=1.93 ps=0.965
XB_58 COM_58 GB_58 B_58 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.675 l=1 nf=1
+ ad=0.097875 as=0.19575 pd=0.965 ps=1.93
XA_59 A_59 GA_59 COM_59 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.68 l=1 nf=1
+ ad=0.1972 as=0.0986 pd=1.94 ps=0.97
XB_59 COM_59 GB_59 B_59 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.68 l=1 nf=1
+ ad=0.0986 as=0.1972 pd=0.97 ps=1.94
XA_60 A_60 GA_60 COM_60 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.685 l=1 nf=1
+ ad=0.19865 as=0.099325 pd=1.95 ps=0.975
XB_60 COM_60 GB_60 B_60 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.685 l=1 nf=1
+ ad=0.099325 as=0.19865 pd=0.975 ps=1.95
XA_61 A_61 GA_61 COM_61 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.69 l=1 nf=1
+ ad=0.2001 as=0.10005 pd=1.96 ps=0.98
XB_61 COM_61 GB_61 B_61 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.69 l=1 nf=1
+ ad=0.10005 as=0.2001 pd=0.98 ps=1.96
XA_62 A_62 GA_62 COM_62 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.695 l=1 nf=1
+ ad=0.20155 as=0.100775 pd=1.97 ps=0.985
XB_62 COM_62 GB_62 B_62 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.695 l=1 nf=1
+ ad=0.100775 as=0.20155 pd=0.985 ps=1.97
XA_63 A_63 GA_63 COM_63 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=1 nf=1
+ ad=0.203 as=0.1015 pd=1.98 ps=0.99
XB_63 COM_63 GB_63 B_63 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=1 nf=1
+ ad=0.1015 as=0.203 pd=0.99 ps=1.98
XA_64 A_64 GA_64 COM_64 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.705 l=1 nf=1
+ ad=0.20445 as=0.102225 pd=1.99 ps=0.995
XB_64 COM_64 GB_64 B_64 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.705 l=1 nf=1
+ ad=0.102225 as=0.20445 pd=0.995 ps=1.99
XA_65 A_65 GA_65 COM_65 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.71 l=1 nf=1
+ ad=0.2059 as=0.10295 pd=2 ps=1
XB_65 COM_65 GB_65 B_65 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.71 l=1 nf=1
+ ad=0.10295 as=0.2059 pd=1 ps=2
XA_66 A_66 GA_66 COM_66 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.715 l=1 nf=1
+ ad=0.20735 as=0.103675 pd=2.01 ps=1.005
XB_66 COM_66 GB_66 B_66 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.715 l=1 nf=1
+ ad=0.103675 as=0.20735 pd=1.005 ps=2.01
XA_67 A_67 GA_67 COM_67 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.72 l=1 nf=1
+ ad=0.2088 as=0.1044 pd=2.02 ps=1.01
XB_67 COM_67 GB_67 B_67 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.72 l=1 nf=1
+ ad=0.1044 as=0.2088 pd=1.01 ps=2.02
XA_68 A_68 GA_68 COM_68 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.725 l=1 nf=1
+ ad=0.21025 as=0.105125 pd=2.03 ps=1.015
XB_68 COM_68 GB_68 B_68 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.725 l=1 nf=1
+ ad=0.105125 as=0.21025 pd=1.015 ps=2.03
XA_69 A_69 GA_69 COM_69 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.73 l=1 nf=1
+ ad=0.2117 as=0.10585 pd=2.04 ps=1.02
XB_69 COM_69 GB_69 B_69 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.73 l=1 nf=1
+ ad=0.10585 as=0.2117 pd=1.02 ps=2.04
XA_70 A_70 GA_70 COM_70 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.735 l=1 nf=1
+ ad=0.21315 as=0.106575 pd=2.05 ps=1.025
XB_70 COM_70 GB_70 B_70 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.735 l=1 nf=1
+ ad=0.106575 as=0.21315 pd=1.025 ps=2.05
XA_71 A_71 GA_71 COM_71 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.74 l=1 nf=1
+ ad=0.2146 as=0.1073 pd=2.06 ps=1.03
XB_71 COM_71 GB_71 B_71 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.74 l=1 nf=1
+ ad=0.1073 as=0.2146 pd=1.03 ps=2.06
XA_72 A_72 GA_72 COM_72 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.745 l=1 nf=1
+ ad=0.21605 as=0.108025 pd=2.07 ps=1.035
XB_72 COM_72 GB_72 B_72 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.745 l=1 nf=1
+ ad=0.108025 as=0.21605 pd=1.035 ps=2.07
XA_73 A_73 GA_73 COM_73 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=1 nf=1
+ ad=0.2175 as=0.10875 pd=2.08 ps=1.04
XB_73 COM_73 GB_73 B_73 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=1 nf=1
+ ad=0.10875 as=0.2175 pd=1.04 ps=2.08
XA_74 A_74 GA_74 COM_74 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.755 l=1 nf=1
+ ad=0.21895 as=0.109475 pd=2.09 ps=1.045
XB_74 COM_74 GB_74 B_74 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.755 l=1 nf=1
+ ad=0.109475 as=0.21895 pd=1.045 ps=2.09
XA_75 A_75 GA_75 COM_75 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.76 l=1 nf=1
+ ad=0.2204 as=0.1102 pd=2.1 ps=1.05
XB_75 COM_75 GB_75 B_75 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.76 l=1 nf=1
+ ad=0.1102 as=0.2204 pd=1.05 ps=2.1
XA_76 A_76 GA_76 COM_76 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XB_76 COM_76 GB_76 B_76 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XA_77 A_77 GA_77 COM_77 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XB_77 COM_77 GB_77 B_77 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XA_78 A_78 GA_78 COM_78 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XB_78 COM_78 GB_78 B_78 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XA_79 A_79 GA_79 COM_79 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XB_79 COM_79 GB_79 B_79 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XA_80 A_80 GA_80 COM_80 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XB_80 COM_80 GB_80 B_80 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XA_81 A_81 GA_81 COM_81 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XB_81 COM_81 GB_81 B_81 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XA_82 A_82 GA_82 COM_82 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XB_82 COM_82 GB_82 B_82 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XA_83 A_83 GA_83 COM_83 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.145 pd=2.58 ps=1.29
XB_83 COM_83 GB_83 B_83 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.145 as=0.29 pd=1.29 ps=2.58
XA_84 A_84 GA_84 COM_84 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.145 pd=2.58 ps=1.29
XB_84 COM_84 GB_84 B_84 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.145 as=0.29 pd=1.29 ps=2.58
XA_85 A_85 GA_85 COM_85 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
+ ad=0.29 as=0.145 pd=2.58 ps=1.29
XB_85 COM_85 GB_85 B_85 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
+ ad=0.145 as=0.29 pd=1.29 ps=2.58
XA_86 A_86 GA_86 COM_86 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 nf=1
+ ad=0.29 as=0.145 pd=2.58 ps=1.29
XB_86 COM_86 GB_86 B_86 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 nf=1
+ ad=0.145 as=0.29 pd=1.29 ps=2.58
XA_87 A_87 GA_87 COM_87 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1
+ ad=0.29 as=0.145 pd=2.58 ps=1.29
XB_87 COM_87 GB_87 B_87 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1
+ ad=0.145 as=0.29 pd=1.29 ps=2.58
XA_88 A_88 GA_88 COM_88 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=5 nf=1
+ ad=0.29 as=0.145 pd=2.58 ps=1.29
XB_88 COM_88 GB_88 B_88 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=5 nf=1
+ ad=0.145 as=0.29 pd=1.29 ps=2.58
XA_89 A_89 GA_89 COM_89 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=6 nf=1
+ ad=0.29 as=0.145 pd=2.58 ps=1.29
XB_89 COM_89 GB_89 B_89 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=6 nf=1
+ ad=0.145 as=0.29 pd=1.29 ps=2.58
XA_90 A_90 GA_90 COM_90 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.29 pd=4.58 ps=2.29
XB_90 COM_90 GB_90 B_90 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.29 as=0.58 pd=2.29 ps=4.58
XA_91 A_91 GA_91 COM_91 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.58 as=0.29 pd=4.58 ps=2.29
XB_91 COM_91 GB_91 B_91 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=0.29 as=0.58 pd=2.29 ps=4.58
XA_92 A_92 GA_92 COM_92 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
+ ad=0.58 as=0.29 pd=4.58 ps=2.29
XB_92 COM_92 GB_92 B_92 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
+ ad=0.29 as=0.58 pd=2.29 ps=4.58
XA_93 A_93 GA_93 COM_93 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=3 nf=1
+ ad=0.58 as=0.29 pd=4.58 ps=2.29
XB_93 COM_93 GB_93 B_93 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=3 nf=1
+ ad=0.29 as=0.58 pd=2.29 ps=4.58
XA_94 A_94 GA_94 COM_94 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1
+ ad=0.58 as=0.29 pd=4.58 ps=2.29
XB_94 COM_94 GB_94 B_94 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1
+ ad=0.29 as=0.58 pd=2.29 ps=4.58
XA_95 A_95 GA_95 COM_95 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=5 nf=1
+ ad=0.58 as=0.29 pd=4.58 ps=2.29
XB_95 COM_95 GB_95 B_95 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=5 nf=1
+ ad=0.29 as=0.58 pd=2.29 ps=4.58
XA_96 A_96 GA_96 COM_96 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=6 nf=1
+ ad=0.58 as=0.29 pd=4.58 ps=2.29
XB_96 COM_96 GB_96 B_96 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=6 nf=1
+ ad=0.29 as=0.58 pd=2.29 ps=4.58
XA_97 A_97 GA_97 COM_97 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1
+ ad=0.87 as=0.435 pd=6.58 ps=3.29
XB_97 COM_97 GB_97 B_97 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1
+ ad=0.435 as=0.87 pd=3.29 ps=6.58
XA_98 A_98 GA_98 COM_98 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 nf=1
+ ad=0.87 as=0.435 pd=6.58 ps=3.29
XB_98 COM_98 GB_98 B_98 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 nf=1
+ ad=0.435 as=0.87 pd=3.29 ps=6.58
XA_99 A_99 GA_99 COM_99 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 nf=1
+ ad=0.87 as=0.435 pd=6.58 ps=3.29
XB_99 COM_99 GB_99 B_99 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 nf=1
+ ad=0.435 as=0.87 pd=3.29 ps=6.58
XA_100 A_100 GA_100 COM_100 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3 nf=1
+ ad=0.87 as=0.435 pd=6.58 ps=3.29
XB_100 COM_100 GB_100 B_100 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3 nf=1
+ ad=0.435 as=0.87 pd=3.29 ps=6.58
XA_101 A_101 GA_101 COM_101 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4 nf=1
+ ad=0.87 as=0.435 pd=6.58 ps=3.29
XB_101 COM_101 GB_101 B_101 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4 nf=1
+ ad=0.435 as=0.87 pd=3.29 ps=6.58
XA_102 A_102 GA_102 COM_102 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=5 nf=1
+ ad=0.87 as=0.435 pd=6.58 ps=3.29
XB_102 COM_102 GB_102 B_102 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=5 nf=1
+ ad=0.435 as=0.87 pd=3.29 ps=6.58
XA_103 A_103 GA_103 COM_103 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6 nf=1
+ ad=0.87 as=0.435 pd=6.58 ps=3.29
XB_103 COM_103 GB_103 B_103 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6 nf=1
+ ad=0.435 as=0.87 pd=3.29 ps=6.58
XA_104 A_104 GA_104 COM_104 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=0.58 pd=8.58 ps=4.29
XB_104 COM_104 GB_104 B_104 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=0.58 as=1.16 pd=4.29 ps=8.58
XA_105 A_105 GA_105 COM_105 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
+ ad=1.16 as=0.58 pd=8.58 ps=4.29
XB_105 COM_105 GB_105 B_105 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
+ ad=0.58 as=1.16 pd=4.29 ps=8.58
XA_106 A_106 GA_106 COM_106 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
+ ad=1.16 as=0.58 pd=8.58 ps=4.29
XB_106 COM_106 GB_106 B_106 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
+ ad=0.58 as=1.16 pd=4.29 ps=8.58
XA_107 A_107 GA_107 COM_107 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 nf=1
+ ad=1.16 as=0.58 pd=8.58 ps=4.29
XB_107 COM_107 GB_107 B_107 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 nf=1
+ ad=0.58 as=1.16 pd=4.29 ps=8.58
XA_108 A_108 GA_108 COM_108 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
+ ad=1.16 as=0.58 pd=8.58 ps=4.29
XB_108 COM_108 GB_108 B_108 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
+ ad=0.58 as=1.16 pd=4.29 ps=8.58
XA_109 A_109 GA_109 COM_109 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=5 nf=1
+ ad=1.16 as=0.58 pd=8.58 ps=4.29
XB_109 COM_109 GB_109 B_109 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=5 nf=1
+ ad=0.58 as=1.16 pd=4.29 ps=8.58
XA_110 A_110 GA_110 COM_110 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=6 nf=1
+ ad=1.16 as=0.58 pd=8.58 ps=4.29
XB_110 COM_110 GB_110 B_110 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=6 nf=1
+ ad=0.58 as=1.16 pd=4.29 ps=8.58
XA_111 A_111 GA_111 COM_111 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1
+ ad=1.45 as=0.725 pd=10.58 ps=5.29
XB_111 COM_111 GB_111 B_111 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1
+ ad=0.725 as=1.45 pd=5.29 ps=10.58
XA_112 A_112 GA_112 COM_112 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
+ ad=1.45 as=0.725 pd=10.58 ps=5.29
XB_112 COM_112 GB_112 B_112 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
+ ad=0.725 as=1.45 pd=5.29 ps=10.58
XA_113 A_113 GA_113 COM_113 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
+ ad=1.45 as=0.725 pd=10.58 ps=5.29
XB_113 COM_113 GB_113 B_113 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
+ ad=0.725 as=1.45 pd=5.29 ps=10.58
XA_114 A_114 GA_114 COM_114 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3 nf=1
+ ad=1.45 as=0.725 pd=10.58 ps=5.29
XB_114 COM_114 GB_114 B_114 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3 nf=1
+ ad=0.725 as=1.45 pd=5.29 ps=10.58
XA_115 A_115 GA_115 COM_115 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1
+ ad=1.45 as=0.725 pd=10.58 ps=5.29
XB_115 COM_115 GB_115 B_115 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1
+ ad=0.725 as=1.45 pd=5.29 ps=10.58
XA_116 A_116 GA_116 COM_116 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 nf=1
+ ad=1.45 as=0.725 pd=10.58 ps=5.29
XB_116 COM_116 GB_116 B_116 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 nf=1
+ ad=0.725 as=1.45 pd=5.29 ps=10.58
XA_117 A_117 GA_117 COM_117 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=6 nf=1
+ ad=1.45 as=0.725 pd=10.58 ps=5.29
XB_117 COM_117 GB_117 B_117 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=6 nf=1
+ ad=0.725 as=1.45 pd=5.29 ps=10.58
XA_118 A_118 GA_118 COM_118 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1
+ ad=1.74 as=0.87 pd=12.58 ps=6.29
XB_118 COM_118 GB_118 B_118 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1
+ ad=0.87 as=1.74 pd=6.29 ps=12.58
XA_119 A_119 GA_119 COM_119 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 nf=1
+ ad=1.74 as=0.87 pd=12.58 ps=6.29
XB_119 COM_119 GB_119 B_119 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 nf=1
+ ad=0.87 as=1.74 pd=6.29 ps=12.58
XA_120 A_120 GA_120 COM_120 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=1
+ ad=1.74 as=0.87 pd=12.58 ps=6.29
XB_120 COM_120 GB_120 B_120 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=1
+ ad=0.87 as=1.74 pd=6.29 ps=12.58
XA_121 A_121 GA_121 COM_121 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3 nf=1
+ ad=1.74 as=0.87 pd=12.58 ps=6.29
XB_121 COM_121 GB_121 B_121 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3 nf=1
+ ad=0.87 as=1.74 pd=6.29 ps=12.58
XA_122 A_122 GA_122 COM_122 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 nf=1
+ ad=1.74 as=0.87 pd=12.58 ps=6.29
XB_122 COM_122 GB_122 B_122 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 nf=1
+ ad=0.87 as=1.74 pd=6.29 ps=12.58
XA_123 A_123 GA_123 COM_123 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=5 nf=1
+ ad=1.74 as=0.87 pd=12.58 ps=6.29
XB_123 COM_123 GB_123 B_123 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=5 nf=1
+ ad=0.87 as=1.74 pd=6.29 ps=12.58
XA_124 A_124 GA_124 COM_124 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 nf=1
+ ad=1.74 as=0.87 pd=12.58 ps=6.29
XB_124 COM_124 GB_124 B_124 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 nf=1
+ ad=0.87 as=1.74 pd=6.29 ps=12.58
.ends
