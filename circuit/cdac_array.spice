* ==============================================================================
* cdac_array.spice    two 256-unit LSB-down arrays with dummies
* ==============================================================================
* Typed out by circuit/cdac_array_gen.py; edit the script, not this file.
* One instance for each unit, so that each unit draws its own mismatch.
* Wire loads come from the extracted layout, layout/cdac_array.tcl.

.subckt cdac_array top_p top_n p7 p6 p5 p4 p3 p2 p1 p0 pl n7 n6 n5 n4 n3 n2 n1 n0 nl vss

* group 7, side p
xcp7_0 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_1 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_2 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_3 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_4 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_5 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_6 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_7 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_8 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_9 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_10 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_11 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_12 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_13 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_14 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_15 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_16 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_17 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_18 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_19 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_20 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_21 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_22 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_23 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_24 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_25 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_26 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_27 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_28 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_29 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_30 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_31 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_32 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_33 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_34 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_35 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_36 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_37 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_38 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_39 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_40 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_41 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_42 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_43 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_44 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_45 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_46 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_47 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_48 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_49 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_50 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_51 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_52 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_53 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_54 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_55 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_56 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_57 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_58 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_59 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_60 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_61 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_62 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_63 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_64 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_65 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_66 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_67 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_68 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_69 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_70 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_71 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_72 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_73 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_74 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_75 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_76 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_77 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_78 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_79 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_80 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_81 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_82 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_83 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_84 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_85 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_86 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_87 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_88 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_89 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_90 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_91 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_92 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_93 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_94 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_95 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_96 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_97 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_98 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_99 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_100 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_101 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_102 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_103 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_104 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_105 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_106 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_107 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_108 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_109 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_110 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_111 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_112 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_113 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_114 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_115 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_116 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_117 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_118 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_119 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_120 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_121 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_122 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_123 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_124 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_125 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_126 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_127 top_p p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* group 6, side p
xcp6_0 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_1 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_2 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_3 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_4 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_5 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_6 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_7 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_8 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_9 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_10 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_11 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_12 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_13 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_14 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_15 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_16 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_17 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_18 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_19 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_20 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_21 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_22 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_23 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_24 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_25 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_26 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_27 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_28 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_29 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_30 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_31 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_32 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_33 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_34 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_35 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_36 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_37 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_38 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_39 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_40 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_41 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_42 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_43 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_44 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_45 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_46 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_47 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_48 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_49 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_50 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_51 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_52 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_53 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_54 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_55 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_56 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_57 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_58 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_59 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_60 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_61 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_62 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_63 top_p p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* group 5, side p
xcp5_0 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_1 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_2 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_3 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_4 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_5 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_6 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_7 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_8 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_9 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_10 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_11 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_12 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_13 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_14 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_15 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_16 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_17 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_18 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_19 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_20 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_21 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_22 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_23 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_24 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_25 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_26 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_27 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_28 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_29 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_30 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_31 top_p p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* group 4, side p
xcp4_0 top_p p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_1 top_p p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_2 top_p p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_3 top_p p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_4 top_p p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_5 top_p p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_6 top_p p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_7 top_p p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_8 top_p p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_9 top_p p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_10 top_p p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_11 top_p p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_12 top_p p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_13 top_p p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_14 top_p p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_15 top_p p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* group 3, side p
xcp3_0 top_p p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_1 top_p p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_2 top_p p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_3 top_p p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_4 top_p p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_5 top_p p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_6 top_p p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_7 top_p p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* group 2, side p
xcp2_0 top_p p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp2_1 top_p p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp2_2 top_p p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp2_3 top_p p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* group 1, side p
xcp1_0 top_p p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp1_1 top_p p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* group 0, side p
xcp0_0 top_p p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* LSB-down unit, side p
xcpl_0 top_p pl sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* group 7, side n
xcn7_0 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_1 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_2 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_3 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_4 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_5 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_6 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_7 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_8 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_9 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_10 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_11 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_12 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_13 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_14 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_15 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_16 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_17 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_18 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_19 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_20 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_21 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_22 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_23 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_24 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_25 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_26 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_27 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_28 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_29 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_30 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_31 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_32 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_33 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_34 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_35 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_36 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_37 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_38 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_39 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_40 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_41 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_42 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_43 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_44 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_45 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_46 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_47 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_48 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_49 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_50 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_51 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_52 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_53 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_54 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_55 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_56 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_57 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_58 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_59 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_60 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_61 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_62 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_63 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_64 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_65 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_66 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_67 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_68 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_69 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_70 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_71 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_72 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_73 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_74 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_75 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_76 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_77 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_78 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_79 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_80 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_81 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_82 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_83 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_84 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_85 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_86 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_87 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_88 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_89 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_90 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_91 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_92 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_93 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_94 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_95 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_96 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_97 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_98 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_99 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_100 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_101 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_102 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_103 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_104 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_105 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_106 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_107 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_108 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_109 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_110 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_111 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_112 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_113 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_114 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_115 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_116 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_117 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_118 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_119 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_120 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_121 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_122 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_123 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_124 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_125 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_126 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_127 top_n n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* group 6, side n
xcn6_0 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_1 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_2 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_3 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_4 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_5 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_6 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_7 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_8 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_9 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_10 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_11 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_12 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_13 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_14 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_15 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_16 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_17 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_18 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_19 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_20 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_21 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_22 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_23 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_24 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_25 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_26 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_27 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_28 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_29 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_30 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_31 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_32 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_33 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_34 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_35 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_36 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_37 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_38 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_39 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_40 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_41 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_42 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_43 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_44 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_45 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_46 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_47 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_48 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_49 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_50 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_51 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_52 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_53 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_54 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_55 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_56 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_57 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_58 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_59 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_60 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_61 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_62 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_63 top_n n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* group 5, side n
xcn5_0 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_1 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_2 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_3 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_4 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_5 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_6 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_7 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_8 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_9 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_10 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_11 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_12 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_13 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_14 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_15 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_16 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_17 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_18 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_19 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_20 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_21 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_22 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_23 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_24 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_25 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_26 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_27 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_28 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_29 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_30 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_31 top_n n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* group 4, side n
xcn4_0 top_n n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_1 top_n n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_2 top_n n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_3 top_n n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_4 top_n n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_5 top_n n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_6 top_n n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_7 top_n n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_8 top_n n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_9 top_n n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_10 top_n n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_11 top_n n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_12 top_n n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_13 top_n n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_14 top_n n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_15 top_n n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* group 3, side n
xcn3_0 top_n n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_1 top_n n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_2 top_n n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_3 top_n n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_4 top_n n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_5 top_n n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_6 top_n n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_7 top_n n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* group 2, side n
xcn2_0 top_n n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn2_1 top_n n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn2_2 top_n n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn2_3 top_n n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* group 1, side n
xcn1_0 top_n n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn1_1 top_n n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* group 0, side n
xcn0_0 top_n n0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* LSB-down unit, side n
xcnl_0 top_n nl sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* dummy ring
xcd_0 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_1 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_2 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_3 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_4 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_5 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_6 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_7 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_8 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_9 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_10 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_11 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_12 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_13 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_14 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_15 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_16 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_17 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_18 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_19 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_20 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_21 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_22 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_23 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_24 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_25 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_26 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_27 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_28 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_29 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_30 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_31 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_32 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_33 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_34 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_35 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_36 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_37 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_38 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_39 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_40 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_41 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_42 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_43 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_44 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_45 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_46 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_47 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_48 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_49 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_50 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_51 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_52 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_53 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_54 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_55 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_56 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_57 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_58 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_59 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_60 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_61 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_62 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_63 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_64 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_65 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_66 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_67 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_68 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_69 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_70 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_71 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_72 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_73 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_74 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_75 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_76 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_77 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_78 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_79 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_80 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_81 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_82 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_83 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_84 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_85 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_86 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_87 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_88 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_89 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_90 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_91 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_92 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_93 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_94 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_95 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_96 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_97 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_98 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd_99 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ends cdac_array
