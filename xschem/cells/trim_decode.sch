v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {1 fin throughout: static, settled between strobes} -20 -420 0 0 0.2 0.2 {}
T {below j is high while trim1..0 < j, low j its inverse (low2 is trim1)} 380 260 0 0 0.2 0.2 {}
T {column signals, trim3..0 >= 4g + j read by row g:
col0 = upper or low j, col1 = trim3 or low j, col2 = trim2 or low j;
a row of three shares its footer, since all three are high while it is off} 1580 300 0 0 0.2 0.2 {}
T {each line is a nand2 of its own, row signal and column signal, so a unit's charge leaves
through two 1-fin devices at every code. Lines sharing a footer made the 7 to 8 step
1.95 times the mean step at tt} 2380 300 0 0 0.2 0.2 {}
T {positive side, active low: pos_b k low while trim4 = 0 and trim3..0 >= k;
row g (pos_row1..3) is the inverse of line 4g} 2380 -420 0 0 0.2 0.2 {}
T {negative side, the same with trim4 in place of sign_b} 3380 -420 0 0 0.2 0.2 {}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=trim0}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=trim1}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=trim2}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=trim3}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=trim4}
C {opin.sym} -380 -140 0 0 {name=p6 lab=pos_b[1..15]}
C {opin.sym} -380 -100 0 0 {name=p7 lab=neg_b[1..15]}
C {iopin.sym} -380 -40 0 0 {name=p8 lab=vdd}
C {iopin.sym} -380 0 0 0 {name=p9 lab=vss}
C {pmos_lvt.sym} 0 -100 0 0 {name=Nsign_p nfin=1}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l2 lab=vdd}
C {nmos_lvt.sym} 0 100 0 0 {name=Nsign_n nfin=1}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
N -20 -100 -20 0 {lab=trim4}
N -20 0 -20 100 {lab=trim4}
N -60 0 -20 0 {lab=trim4}
C {lab_pin.sym} -60 0 0 0 {name=l5 lab=trim4}
N 20 -70 20 0 {lab=sign_b}
N 20 0 20 70 {lab=sign_b}
N 20 0 60 0 {lab=sign_b}
C {lab_pin.sym} 60 0 0 1 {name=l6 lab=sign_b}
C {pmos_lvt.sym} 200 -100 0 0 {name=Nupper_inv_p[3:2] nfin=1}
C {lab_pin.sym} 220 -130 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -100 0 1 {name=l8 lab=vdd}
C {nmos_lvt.sym} 200 100 0 0 {name=Nupper_inv_n[3:2] nfin=1}
C {lab_pin.sym} 220 130 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l10 lab=vss}
N 180 -100 180 0 {lab=trim[3..2]}
N 180 0 180 100 {lab=trim[3..2]}
N 140 0 180 0 {lab=trim[3..2]}
C {lab_pin.sym} 140 0 0 0 {name=l11 lab=trim[3..2]}
N 220 -70 220 0 {lab=trim[3..2]_b}
N 220 0 220 70 {lab=trim[3..2]_b}
N 220 0 260 0 {lab=trim[3..2]_b}
C {lab_pin.sym} 260 0 0 1 {name=l12 lab=trim[3..2]_b}
C {pmos_lvt.sym} 400 -200 0 0 {name=Nupper_b_pa nfin=1}
C {lab_pin.sym} 380 -200 0 0 {name=l13 lab=trim3}
C {lab_pin.sym} 420 -230 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 420 -200 0 1 {name=l15 lab=vdd}
C {pmos_lvt.sym} 400 -100 0 0 {name=Nupper_b_pb nfin=1}
C {lab_pin.sym} 380 -100 0 0 {name=l16 lab=trim2}
C {lab_pin.sym} 420 -100 0 1 {name=l17 lab=vdd}
N 420 -170 420 -130 {lab=upper_x}
C {lab_wire.sym} 420 -150 0 1 {name=l18 lab=upper_x}
C {nmos_lvt.sym} 400 100 0 0 {name=Nupper_b_na nfin=1}
C {lab_pin.sym} 380 100 0 0 {name=l19 lab=trim3}
C {lab_pin.sym} 420 130 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l21 lab=vss}
C {nmos_lvt.sym} 520 100 0 0 {name=Nupper_b_nb nfin=1}
C {lab_pin.sym} 500 100 0 0 {name=l22 lab=trim2}
C {lab_pin.sym} 540 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 540 100 0 1 {name=l24 lab=vss}
N 420 -70 420 0 {lab=upper_b}
N 420 0 420 70 {lab=upper_b}
N 420 0 540 0 {lab=upper_b}
N 540 0 540 70 {lab=upper_b}
N 540 0 580 0 {lab=upper_b}
C {lab_pin.sym} 580 0 0 1 {name=l25 lab=upper_b}
C {pmos_lvt.sym} 700 -100 0 0 {name=Nupper_p nfin=1}
C {lab_pin.sym} 720 -130 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 720 -100 0 1 {name=l27 lab=vdd}
C {nmos_lvt.sym} 700 100 0 0 {name=Nupper_n nfin=1}
C {lab_pin.sym} 720 130 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l29 lab=vss}
N 680 -100 680 0 {lab=upper_b}
N 680 0 680 100 {lab=upper_b}
N 640 0 680 0 {lab=upper_b}
C {lab_pin.sym} 640 0 0 0 {name=l30 lab=upper_b}
N 720 -70 720 0 {lab=upper}
N 720 0 720 70 {lab=upper}
N 720 0 760 0 {lab=upper}
C {lab_pin.sym} 760 0 0 1 {name=l31 lab=upper}
C {pmos_lvt.sym} 900 -200 0 0 {name=Nbelow1_pa nfin=1}
C {lab_pin.sym} 880 -200 0 0 {name=l32 lab=trim1}
C {lab_pin.sym} 920 -230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 920 -200 0 1 {name=l34 lab=vdd}
C {pmos_lvt.sym} 900 -100 0 0 {name=Nbelow1_pb nfin=1}
C {lab_pin.sym} 880 -100 0 0 {name=l35 lab=trim0}
C {lab_pin.sym} 920 -100 0 1 {name=l36 lab=vdd}
N 920 -170 920 -130 {lab=below1_x}
C {lab_wire.sym} 920 -150 0 1 {name=l37 lab=below1_x}
C {nmos_lvt.sym} 900 100 0 0 {name=Nbelow1_na nfin=1}
C {lab_pin.sym} 880 100 0 0 {name=l38 lab=trim1}
C {lab_pin.sym} 920 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l40 lab=vss}
C {nmos_lvt.sym} 1020 100 0 0 {name=Nbelow1_nb nfin=1}
C {lab_pin.sym} 1000 100 0 0 {name=l41 lab=trim0}
C {lab_pin.sym} 1040 130 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1040 100 0 1 {name=l43 lab=vss}
N 920 -70 920 0 {lab=below1}
N 920 0 920 70 {lab=below1}
N 920 0 1040 0 {lab=below1}
N 1040 0 1040 70 {lab=below1}
N 1040 0 1080 0 {lab=below1}
C {lab_pin.sym} 1080 0 0 1 {name=l44 lab=below1}
C {pmos_lvt.sym} 1200 -100 0 0 {name=Nbelow2_p nfin=1}
C {lab_pin.sym} 1220 -130 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1220 -100 0 1 {name=l46 lab=vdd}
C {nmos_lvt.sym} 1200 100 0 0 {name=Nbelow2_n nfin=1}
C {lab_pin.sym} 1220 130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l48 lab=vss}
N 1180 -100 1180 0 {lab=trim1}
N 1180 0 1180 100 {lab=trim1}
N 1140 0 1180 0 {lab=trim1}
C {lab_pin.sym} 1140 0 0 0 {name=l49 lab=trim1}
N 1220 -70 1220 0 {lab=below2}
N 1220 0 1220 70 {lab=below2}
N 1220 0 1260 0 {lab=below2}
C {lab_pin.sym} 1260 0 0 1 {name=l50 lab=below2}
C {pmos_lvt.sym} 1400 -100 0 0 {name=Nbelow3_pa nfin=1}
C {lab_pin.sym} 1380 -100 0 0 {name=l51 lab=trim1}
C {lab_pin.sym} 1420 -130 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1420 -100 0 1 {name=l53 lab=vdd}
C {pmos_lvt.sym} 1520 -100 0 0 {name=Nbelow3_pb nfin=1}
C {lab_pin.sym} 1500 -100 0 0 {name=l54 lab=trim0}
C {lab_pin.sym} 1540 -130 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1540 -100 0 1 {name=l56 lab=vdd}
C {nmos_lvt.sym} 1400 100 0 0 {name=Nbelow3_na nfin=1}
C {lab_pin.sym} 1380 100 0 0 {name=l57 lab=trim1}
C {lab_pin.sym} 1420 100 0 1 {name=l58 lab=vss}
C {nmos_lvt.sym} 1400 200 0 0 {name=Nbelow3_nb nfin=1}
C {lab_pin.sym} 1380 200 0 0 {name=l59 lab=trim0}
C {lab_pin.sym} 1420 230 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l61 lab=vss}
N 1420 130 1420 170 {lab=below3_x}
C {lab_wire.sym} 1420 150 0 1 {name=l62 lab=below3_x}
N 1420 -70 1420 0 {lab=below3}
N 1420 0 1420 70 {lab=below3}
N 1420 0 1540 0 {lab=below3}
N 1540 -70 1540 0 {lab=below3}
N 1540 0 1580 0 {lab=below3}
C {lab_pin.sym} 1580 0 0 1 {name=l63 lab=below3}
C {pmos_lvt.sym} 1700 -100 0 0 {name=Nlow_p[1:0] nfin=1}
C {lab_pin.sym} 1720 -130 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1720 -100 0 1 {name=l65 lab=vdd}
C {nmos_lvt.sym} 1700 100 0 0 {name=Nlow_n[1:0] nfin=1}
C {lab_pin.sym} 1720 130 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1720 100 0 1 {name=l67 lab=vss}
N 1680 -100 1680 0 {lab=below3,below1}
N 1680 0 1680 100 {lab=below3,below1}
N 1640 0 1680 0 {lab=below3,below1}
C {lab_pin.sym} 1640 0 0 0 {name=l68 lab=below3,below1}
N 1720 -70 1720 0 {lab=low3,low1}
N 1720 0 1720 70 {lab=low3,low1}
N 1720 0 1760 0 {lab=low3,low1}
C {lab_pin.sym} 1760 0 0 1 {name=l69 lab=low3,low1}
C {pmos_lvt.sym} 1900 -100 0 0 {name=Ncol_pa[9:1] nfin=1}
C {lab_pin.sym} 1880 -100 0 0 {name=l70 lab=trim2_b,trim2_b,trim2_b,trim3_b,trim3_b,trim3_b,upper_b,upper_b,upper_b}
C {lab_pin.sym} 1920 -130 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1920 -100 0 1 {name=l72 lab=vdd}
C {pmos_lvt.sym} 2020 -100 0 0 {name=Ncol_pb[9:1] nfin=1}
C {lab_pin.sym} 2000 -100 0 0 {name=l73 lab=below[3..1],below[3..1],below[3..1]}
C {lab_pin.sym} 2040 -130 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 2040 -100 0 1 {name=l75 lab=vdd}
C {nmos_lvt.sym} 1900 100 0 0 {name=Ncol_n[9:1] nfin=1}
C {lab_pin.sym} 1880 100 0 0 {name=l76 lab=below[3..1],below[3..1],below[3..1]}
C {lab_pin.sym} 1920 100 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1920 130 0 1 {name=l78 lab=col2_x,col2_x,col2_x,col1_x,col1_x,col1_x,col0_x,col0_x,col0_x}
C {nmos_lvt.sym} 1900 240 0 0 {name=Ncol_foot[2:0] nfin=1}
C {lab_pin.sym} 1880 240 0 0 {name=l79 lab=trim2_b,trim3_b,upper_b}
C {lab_pin.sym} 1920 210 0 1 {name=l80 lab=col2_x,col1_x,col0_x}
C {lab_pin.sym} 1920 270 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1920 240 0 1 {name=l82 lab=vss}
N 1920 -70 1920 0 {lab=col2_[3..1],col1_[3..1],col0_[3..1]}
N 1920 0 1920 70 {lab=col2_[3..1],col1_[3..1],col0_[3..1]}
N 1920 0 2040 0 {lab=col2_[3..1],col1_[3..1],col0_[3..1]}
N 2040 -70 2040 0 {lab=col2_[3..1],col1_[3..1],col0_[3..1]}
N 2040 0 2080 0 {lab=col2_[3..1],col1_[3..1],col0_[3..1]}
C {lab_pin.sym} 2080 0 0 1 {name=l83 lab=col2_[3..1],col1_[3..1],col0_[3..1]}
C {pmos_lvt.sym} 2400 -100 0 0 {name=Npos_line_pa[15:1] nfin=1}
C {lab_pin.sym} 2380 -100 0 0 {name=l84 lab=pos_row3,pos_row3,pos_row3,pos_row2,pos_row2,pos_row2,pos_row2,sign_b,pos_row1,pos_row1,pos_row1,sign_b,sign_b,sign_b,sign_b}
C {lab_pin.sym} 2420 -130 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2420 -100 0 1 {name=l86 lab=vdd}
C {pmos_lvt.sym} 2520 -100 0 0 {name=Npos_line_pb[15:1] nfin=1}
C {lab_pin.sym} 2500 -100 0 0 {name=l87 lab=low3,trim1,low1,trim2,col2_[3..1],trim3,col1_[3..1],upper,col0_[3..1]}
C {lab_pin.sym} 2540 -130 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 2540 -100 0 1 {name=l89 lab=vdd}
C {nmos_lvt.sym} 2400 100 0 0 {name=Npos_line_na[15:1] nfin=1}
C {lab_pin.sym} 2380 100 0 0 {name=l90 lab=low3,trim1,low1,trim2,col2_[3..1],trim3,col1_[3..1],upper,col0_[3..1]}
C {lab_pin.sym} 2420 100 0 1 {name=l91 lab=vss}
C {nmos_lvt.sym} 2400 200 0 0 {name=Npos_line_nb[15:1] nfin=1}
C {lab_pin.sym} 2380 200 0 0 {name=l92 lab=pos_row3,pos_row3,pos_row3,pos_row2,pos_row2,pos_row2,pos_row2,sign_b,pos_row1,pos_row1,pos_row1,sign_b,sign_b,sign_b,sign_b}
C {lab_pin.sym} 2420 230 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2420 200 0 1 {name=l94 lab=vss}
N 2420 130 2420 170 {lab=pos_x[15..1]}
C {lab_wire.sym} 2420 150 0 1 {name=l95 lab=pos_x[15..1]}
N 2420 -70 2420 0 {lab=pos_b[15..1]}
N 2420 0 2420 70 {lab=pos_b[15..1]}
N 2420 0 2540 0 {lab=pos_b[15..1]}
N 2540 -70 2540 0 {lab=pos_b[15..1]}
N 2540 0 2580 0 {lab=pos_b[15..1]}
C {lab_pin.sym} 2580 0 0 1 {name=l96 lab=pos_b[15..1]}
C {pmos_lvt.sym} 2800 -100 0 0 {name=Npos_row_p[3:1] nfin=1}
C {lab_pin.sym} 2820 -130 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2820 -100 0 1 {name=l98 lab=vdd}
C {nmos_lvt.sym} 2800 100 0 0 {name=Npos_row_n[3:1] nfin=1}
C {lab_pin.sym} 2820 130 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2820 100 0 1 {name=l100 lab=vss}
N 2780 -100 2780 0 {lab=pos_b12,pos_b8,pos_b4}
N 2780 0 2780 100 {lab=pos_b12,pos_b8,pos_b4}
N 2740 0 2780 0 {lab=pos_b12,pos_b8,pos_b4}
C {lab_pin.sym} 2740 0 0 0 {name=l101 lab=pos_b12,pos_b8,pos_b4}
N 2820 -70 2820 0 {lab=pos_row[3..1]}
N 2820 0 2820 70 {lab=pos_row[3..1]}
N 2820 0 2860 0 {lab=pos_row[3..1]}
C {lab_pin.sym} 2860 0 0 1 {name=l102 lab=pos_row[3..1]}
C {pmos_lvt.sym} 3400 -100 0 0 {name=Nneg_line_pa[15:1] nfin=1}
C {lab_pin.sym} 3380 -100 0 0 {name=l103 lab=neg_row3,neg_row3,neg_row3,neg_row2,neg_row2,neg_row2,neg_row2,trim4,neg_row1,neg_row1,neg_row1,trim4,trim4,trim4,trim4}
C {lab_pin.sym} 3420 -130 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 3420 -100 0 1 {name=l105 lab=vdd}
C {pmos_lvt.sym} 3520 -100 0 0 {name=Nneg_line_pb[15:1] nfin=1}
C {lab_pin.sym} 3500 -100 0 0 {name=l106 lab=low3,trim1,low1,trim2,col2_[3..1],trim3,col1_[3..1],upper,col0_[3..1]}
C {lab_pin.sym} 3540 -130 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 3540 -100 0 1 {name=l108 lab=vdd}
C {nmos_lvt.sym} 3400 100 0 0 {name=Nneg_line_na[15:1] nfin=1}
C {lab_pin.sym} 3380 100 0 0 {name=l109 lab=low3,trim1,low1,trim2,col2_[3..1],trim3,col1_[3..1],upper,col0_[3..1]}
C {lab_pin.sym} 3420 100 0 1 {name=l110 lab=vss}
C {nmos_lvt.sym} 3400 200 0 0 {name=Nneg_line_nb[15:1] nfin=1}
C {lab_pin.sym} 3380 200 0 0 {name=l111 lab=neg_row3,neg_row3,neg_row3,neg_row2,neg_row2,neg_row2,neg_row2,trim4,neg_row1,neg_row1,neg_row1,trim4,trim4,trim4,trim4}
C {lab_pin.sym} 3420 230 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 3420 200 0 1 {name=l113 lab=vss}
N 3420 130 3420 170 {lab=neg_x[15..1]}
C {lab_wire.sym} 3420 150 0 1 {name=l114 lab=neg_x[15..1]}
N 3420 -70 3420 0 {lab=neg_b[15..1]}
N 3420 0 3420 70 {lab=neg_b[15..1]}
N 3420 0 3540 0 {lab=neg_b[15..1]}
N 3540 -70 3540 0 {lab=neg_b[15..1]}
N 3540 0 3580 0 {lab=neg_b[15..1]}
C {lab_pin.sym} 3580 0 0 1 {name=l115 lab=neg_b[15..1]}
C {pmos_lvt.sym} 3800 -100 0 0 {name=Nneg_row_p[3:1] nfin=1}
C {lab_pin.sym} 3820 -130 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 3820 -100 0 1 {name=l117 lab=vdd}
C {nmos_lvt.sym} 3800 100 0 0 {name=Nneg_row_n[3:1] nfin=1}
C {lab_pin.sym} 3820 130 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 3820 100 0 1 {name=l119 lab=vss}
N 3780 -100 3780 0 {lab=neg_b12,neg_b8,neg_b4}
N 3780 0 3780 100 {lab=neg_b12,neg_b8,neg_b4}
N 3740 0 3780 0 {lab=neg_b12,neg_b8,neg_b4}
C {lab_pin.sym} 3740 0 0 0 {name=l120 lab=neg_b12,neg_b8,neg_b4}
N 3820 -70 3820 0 {lab=neg_row[3..1]}
N 3820 0 3820 70 {lab=neg_row[3..1]}
N 3820 0 3860 0 {lab=neg_row[3..1]}
C {lab_pin.sym} 3860 0 0 1 {name=l121 lab=neg_row[3..1]}
