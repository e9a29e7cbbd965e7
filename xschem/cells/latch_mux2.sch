v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {latches 1 fin, dynamic, each holds at most 250 ps} 120 -250 0 0 0.2 0.2 {}
T {1 fin keeper, ck rests low in reset
clocked off while a_high is driven} 1060 460 0 0 0.2 0.2 {}
T {6 fins p, 5 fins n, both selects
set clock to output} 1440 -260 0 0 0.2 0.2 {}
T {7 fins p, 5 fins n, 2 fF of next stage
at 4 GHz, ss} 1720 180 0 0 0.2 0.2 {}
T {1 fin, evens the inversions of the b path} 100 1050 0 0 0.2 0.2 {}
T {1 fin latches as in the a path} 380 590 0 0 0.2 0.2 {}
T {1 fin keeper as on a_high} 880 1480 0 0 0.2 0.2 {}
T {1 fin, holds b through the ck high phase} 1240 590 0 0 0.2 0.2 {}
C {ipin.sym} 60 0 0 0 {name=p1 lab=a}
C {ipin.sym} 60 840 0 0 {name=p2 lab=b}
C {ipin.sym} 60 400 0 0 {name=p3 lab=ck}
C {ipin.sym} 60 440 0 0 {name=p4 lab=ckb}
C {opin.sym} 1900 420 0 0 {name=p5 lab=y}
C {iopin.sym} 60 -180 0 1 {name=p6 lab=vdd}
C {iopin.sym} 60 180 0 1 {name=p7 lab=vss}
N 60 -180 480 -180 {lab=vdd}
N 60 180 480 180 {lab=vss}
N 60 0 140 0 {lab=a}
C {pmos_lvt.sym} 200 -120 0 0 {name=Na_low_pd nfin=1}
C {lab_pin.sym} 220 -120 0 1 {name=l1 lab=vdd}
C {pmos_lvt.sym} 200 -40 0 0 {name=Na_low_pc nfin=1}
C {lab_pin.sym} 220 -40 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 180 -40 0 0 {name=l3 lab=ck}
C {nmos_lvt.sym} 200 40 0 0 {name=Na_low_nc nfin=1}
C {lab_pin.sym} 220 40 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 180 40 0 0 {name=l5 lab=ckb}
C {nmos_lvt.sym} 200 120 0 0 {name=Na_low_nd nfin=1}
C {lab_pin.sym} 220 120 0 1 {name=l6 lab=vss}
N 180 -120 140 -120 {lab=a}
N 140 -120 140 0 {lab=a}
N 140 0 140 120 {lab=a}
N 140 120 180 120 {lab=a}
N 220 -180 220 -150 {lab=vdd}
N 220 -90 220 -70 {lab=a_low_pm}
C {lab_pin.sym} 220 -80 0 1 {name=l7 lab=a_low_pm}
N 220 -10 220 0 {lab=a_low}
N 220 0 220 10 {lab=a_low}
N 220 70 220 90 {lab=a_low_nm}
C {lab_pin.sym} 220 80 0 1 {name=l8 lab=a_low_nm}
N 220 150 220 180 {lab=vss}
N 220 0 380 0 {lab=a_low}
C {lab_wire.sym} 360 0 0 0 {name=l9 lab=a_low}
C {pmos_lvt.sym} 440 -120 0 0 {name=Na_high_pd nfin=1}
C {lab_pin.sym} 460 -120 0 1 {name=l10 lab=vdd}
C {pmos_lvt.sym} 440 -40 0 0 {name=Na_high_pc nfin=1}
C {lab_pin.sym} 460 -40 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -40 0 0 {name=l12 lab=ckb}
C {nmos_lvt.sym} 440 40 0 0 {name=Na_high_nc nfin=1}
C {lab_pin.sym} 460 40 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 420 40 0 0 {name=l14 lab=ck}
C {nmos_lvt.sym} 440 120 0 0 {name=Na_high_nd nfin=1}
C {lab_pin.sym} 460 120 0 1 {name=l15 lab=vss}
N 420 -120 380 -120 {lab=a_low}
N 380 -120 380 0 {lab=a_low}
N 380 0 380 120 {lab=a_low}
N 380 120 420 120 {lab=a_low}
N 460 -180 460 -150 {lab=vdd}
N 460 -90 460 -70 {lab=a_high_pm}
C {lab_pin.sym} 460 -80 0 1 {name=l16 lab=a_high_pm}
N 460 -10 460 0 {lab=a_high}
N 460 0 460 10 {lab=a_high}
N 460 70 460 90 {lab=a_high_nm}
C {lab_pin.sym} 460 80 0 1 {name=l17 lab=a_high_nm}
N 460 150 460 180 {lab=vss}
N 460 0 560 0 {lab=a_high}
N 560 0 1020 0 {lab=a_high}
N 1020 0 1500 0 {lab=a_high}
C {lab_wire.sym} 1480 0 0 0 {name=l18 lab=a_high}
N 720 240 940 240 {lab=vdd}
N 720 600 940 600 {lab=vss}
C {lab_pin.sym} 940 240 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 940 600 0 1 {name=l20 lab=vss}
C {pmos_lvt.sym} 760 300 0 1 {name=Na_high_hold_pd nfin=1}
C {lab_pin.sym} 740 300 0 0 {name=l21 lab=vdd}
C {pmos_lvt.sym} 760 380 0 1 {name=Na_high_hold_pc nfin=1}
C {lab_pin.sym} 740 380 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 780 380 0 1 {name=l23 lab=ck}
C {nmos_lvt.sym} 760 460 0 1 {name=Na_high_hold_nc nfin=1}
C {lab_pin.sym} 740 460 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 780 460 0 1 {name=l25 lab=ckb}
C {nmos_lvt.sym} 760 540 0 1 {name=Na_high_hold_nd nfin=1}
C {lab_pin.sym} 740 540 0 0 {name=l26 lab=vss}
N 780 300 820 300 {lab=a_high_keep}
N 820 300 820 420 {lab=a_high_keep}
N 820 420 820 540 {lab=a_high_keep}
N 820 540 780 540 {lab=a_high_keep}
N 740 240 740 270 {lab=vdd}
N 740 330 740 350 {lab=a_high_hold_pm}
C {lab_pin.sym} 740 340 0 0 {name=l27 lab=a_high_hold_pm}
N 740 410 740 420 {lab=a_high}
N 740 420 740 430 {lab=a_high}
N 740 490 740 510 {lab=a_high_hold_nm}
C {lab_pin.sym} 740 500 0 0 {name=l28 lab=a_high_hold_nm}
N 740 570 740 600 {lab=vss}
N 740 420 560 420 {lab=a_high}
N 560 420 560 0 {lab=a_high}
C {pmos_lvt.sym} 940 360 0 1 {name=Na_high_sense_p nfin=1}
C {lab_pin.sym} 920 360 0 0 {name=l29 lab=vdd}
C {nmos_lvt.sym} 940 480 0 1 {name=Na_high_sense_n nfin=1}
C {lab_pin.sym} 920 480 0 0 {name=l30 lab=vss}
N 920 240 920 330 {lab=vdd}
N 920 390 920 420 {lab=a_high_keep}
N 920 420 920 450 {lab=a_high_keep}
N 920 510 920 600 {lab=vss}
N 960 360 960 420 {lab=a_high}
N 960 420 960 480 {lab=a_high}
N 1020 420 960 420 {lab=a_high}
N 1020 0 1020 420 {lab=a_high}
N 920 420 820 420 {lab=a_high_keep}
C {lab_wire.sym} 900 420 0 0 {name=l31 lab=a_high_keep}
C {pmos_lvt.sym} 1560 -120 0 0 {name=Nselect_a_pd nfin=6}
C {lab_pin.sym} 1580 -120 0 1 {name=l32 lab=vdd}
C {pmos_lvt.sym} 1560 -40 0 0 {name=Nselect_a_pc nfin=6}
C {lab_pin.sym} 1580 -40 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1540 -40 0 0 {name=l34 lab=ck}
C {nmos_lvt.sym} 1560 40 0 0 {name=Nselect_a_nc nfin=5}
C {lab_pin.sym} 1580 40 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1540 40 0 0 {name=l36 lab=ckb}
C {nmos_lvt.sym} 1560 120 0 0 {name=Nselect_a_nd nfin=5}
C {lab_pin.sym} 1580 120 0 1 {name=l37 lab=vss}
N 1540 -120 1500 -120 {lab=a_high}
N 1500 -120 1500 0 {lab=a_high}
N 1500 0 1500 120 {lab=a_high}
N 1500 120 1540 120 {lab=a_high}
N 1580 -180 1580 -150 {lab=vdd}
C {lab_pin.sym} 1580 -180 0 0 {name=l38 lab=vdd}
N 1580 -90 1580 -70 {lab=select_a_pm}
C {lab_pin.sym} 1580 -80 0 1 {name=l39 lab=select_a_pm}
N 1580 -10 1580 0 {lab=y_b}
N 1580 0 1580 10 {lab=y_b}
N 1580 70 1580 90 {lab=select_a_nm}
C {lab_pin.sym} 1580 80 0 1 {name=l40 lab=select_a_nm}
N 1580 150 1580 180 {lab=vss}
C {lab_pin.sym} 1580 180 0 0 {name=l41 lab=vss}
N 1580 0 1660 0 {lab=y_b}
N 1660 0 1660 420 {lab=y_b}
N 1660 420 1660 840 {lab=y_b}
N 1660 840 1580 840 {lab=y_b}
C {lab_wire.sym} 1650 0 0 0 {name=l42 lab=y_b}
C {pmos_lvt.sym} 1780 360 0 0 {name=Ny_drive_p nfin=7}
C {lab_pin.sym} 1800 360 0 1 {name=l43 lab=vdd}
C {nmos_lvt.sym} 1780 480 0 0 {name=Ny_drive_n nfin=5}
C {lab_pin.sym} 1800 480 0 1 {name=l44 lab=vss}
N 1660 420 1760 420 {lab=y_b}
N 1760 360 1760 420 {lab=y_b}
N 1760 420 1760 480 {lab=y_b}
N 1800 280 1800 330 {lab=vdd}
C {lab_pin.sym} 1800 280 0 0 {name=l45 lab=vdd}
N 1800 390 1800 420 {lab=y}
N 1800 420 1800 450 {lab=y}
N 1800 510 1800 560 {lab=vss}
C {lab_pin.sym} 1800 560 0 0 {name=l46 lab=vss}
N 1800 420 1900 420 {lab=y}
N 60 660 720 660 {lab=vdd}
N 60 1020 720 1020 {lab=vss}
C {lab_pin.sym} 60 660 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 60 1020 0 0 {name=l48 lab=vss}
N 60 840 180 840 {lab=b}
C {pmos_lvt.sym} 200 780 0 0 {name=Nb_invert_p nfin=1}
C {lab_pin.sym} 220 780 0 1 {name=l49 lab=vdd}
C {nmos_lvt.sym} 200 900 0 0 {name=Nb_invert_n nfin=1}
C {lab_pin.sym} 220 900 0 1 {name=l50 lab=vss}
N 180 780 180 840 {lab=b}
N 180 840 180 900 {lab=b}
N 220 660 220 750 {lab=vdd}
N 220 810 220 840 {lab=b_b}
N 220 840 220 870 {lab=b_b}
N 220 930 220 1020 {lab=vss}
N 220 840 380 840 {lab=b_b}
C {lab_wire.sym} 360 840 0 0 {name=l51 lab=b_b}
C {pmos_lvt.sym} 440 720 0 0 {name=Nb_low_pd nfin=1}
C {lab_pin.sym} 460 720 0 1 {name=l52 lab=vdd}
C {pmos_lvt.sym} 440 800 0 0 {name=Nb_low_pc nfin=1}
C {lab_pin.sym} 460 800 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 420 800 0 0 {name=l54 lab=ck}
C {nmos_lvt.sym} 440 880 0 0 {name=Nb_low_nc nfin=1}
C {lab_pin.sym} 460 880 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 880 0 0 {name=l56 lab=ckb}
C {nmos_lvt.sym} 440 960 0 0 {name=Nb_low_nd nfin=1}
C {lab_pin.sym} 460 960 0 1 {name=l57 lab=vss}
N 420 720 380 720 {lab=b_b}
N 380 720 380 840 {lab=b_b}
N 380 840 380 960 {lab=b_b}
N 380 960 420 960 {lab=b_b}
N 460 660 460 690 {lab=vdd}
N 460 750 460 770 {lab=b_low_pm}
C {lab_pin.sym} 460 760 0 1 {name=l58 lab=b_low_pm}
N 460 830 460 840 {lab=b_low}
N 460 840 460 850 {lab=b_low}
N 460 910 460 930 {lab=b_low_nm}
C {lab_pin.sym} 460 920 0 1 {name=l59 lab=b_low_nm}
N 460 990 460 1020 {lab=vss}
N 460 840 620 840 {lab=b_low}
C {lab_wire.sym} 600 840 0 0 {name=l60 lab=b_low}
C {pmos_lvt.sym} 680 720 0 0 {name=Nb_high_pd nfin=1}
C {lab_pin.sym} 700 720 0 1 {name=l61 lab=vdd}
C {pmos_lvt.sym} 680 800 0 0 {name=Nb_high_pc nfin=1}
C {lab_pin.sym} 700 800 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 660 800 0 0 {name=l63 lab=ckb}
C {nmos_lvt.sym} 680 880 0 0 {name=Nb_high_nc nfin=1}
C {lab_pin.sym} 700 880 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 660 880 0 0 {name=l65 lab=ck}
C {nmos_lvt.sym} 680 960 0 0 {name=Nb_high_nd nfin=1}
C {lab_pin.sym} 700 960 0 1 {name=l66 lab=vss}
N 660 720 620 720 {lab=b_low}
N 620 720 620 840 {lab=b_low}
N 620 840 620 960 {lab=b_low}
N 620 960 660 960 {lab=b_low}
N 700 660 700 690 {lab=vdd}
N 700 750 700 770 {lab=b_high_pm}
C {lab_pin.sym} 700 760 0 1 {name=l67 lab=b_high_pm}
N 700 830 700 840 {lab=b_high}
N 700 840 700 850 {lab=b_high}
N 700 910 700 930 {lab=b_high_nm}
C {lab_pin.sym} 700 920 0 1 {name=l68 lab=b_high_nm}
N 700 990 700 1020 {lab=vss}
N 700 840 800 840 {lab=b_high}
N 800 840 1240 840 {lab=b_high}
N 1240 840 1280 840 {lab=b_high}
C {lab_wire.sym} 1220 840 0 0 {name=l69 lab=b_high}
N 940 1080 1160 1080 {lab=vdd}
N 940 1440 1160 1440 {lab=vss}
C {lab_pin.sym} 1160 1080 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1160 1440 0 1 {name=l71 lab=vss}
C {pmos_lvt.sym} 980 1140 0 1 {name=Nb_high_hold_pd nfin=1}
C {lab_pin.sym} 960 1140 0 0 {name=l72 lab=vdd}
C {pmos_lvt.sym} 980 1220 0 1 {name=Nb_high_hold_pc nfin=1}
C {lab_pin.sym} 960 1220 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1000 1220 0 1 {name=l74 lab=ck}
C {nmos_lvt.sym} 980 1300 0 1 {name=Nb_high_hold_nc nfin=1}
C {lab_pin.sym} 960 1300 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1000 1300 0 1 {name=l76 lab=ckb}
C {nmos_lvt.sym} 980 1380 0 1 {name=Nb_high_hold_nd nfin=1}
C {lab_pin.sym} 960 1380 0 0 {name=l77 lab=vss}
N 1000 1140 1040 1140 {lab=b_high_keep}
N 1040 1140 1040 1260 {lab=b_high_keep}
N 1040 1260 1040 1380 {lab=b_high_keep}
N 1040 1380 1000 1380 {lab=b_high_keep}
N 960 1080 960 1110 {lab=vdd}
N 960 1170 960 1190 {lab=b_high_hold_pm}
C {lab_pin.sym} 960 1180 0 0 {name=l78 lab=b_high_hold_pm}
N 960 1250 960 1260 {lab=b_high}
N 960 1260 960 1270 {lab=b_high}
N 960 1330 960 1350 {lab=b_high_hold_nm}
C {lab_pin.sym} 960 1340 0 0 {name=l79 lab=b_high_hold_nm}
N 960 1410 960 1440 {lab=vss}
N 960 1260 800 1260 {lab=b_high}
N 800 1260 800 840 {lab=b_high}
C {pmos_lvt.sym} 1160 1200 0 1 {name=Nb_high_sense_p nfin=1}
C {lab_pin.sym} 1140 1200 0 0 {name=l80 lab=vdd}
C {nmos_lvt.sym} 1160 1320 0 1 {name=Nb_high_sense_n nfin=1}
C {lab_pin.sym} 1140 1320 0 0 {name=l81 lab=vss}
N 1140 1080 1140 1170 {lab=vdd}
N 1140 1230 1140 1260 {lab=b_high_keep}
N 1140 1260 1140 1290 {lab=b_high_keep}
N 1140 1350 1140 1440 {lab=vss}
N 1180 1200 1180 1260 {lab=b_high}
N 1180 1260 1180 1320 {lab=b_high}
N 1240 1260 1180 1260 {lab=b_high}
N 1240 840 1240 1260 {lab=b_high}
N 1140 1260 1040 1260 {lab=b_high_keep}
C {lab_wire.sym} 1120 1260 0 0 {name=l82 lab=b_high_keep}
N 1340 660 1600 660 {lab=vdd}
N 1340 1020 1600 1020 {lab=vss}
C {lab_pin.sym} 1600 660 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1600 1020 0 1 {name=l84 lab=vss}
C {pmos_lvt.sym} 1340 720 0 0 {name=Nb_late_pd nfin=1}
C {lab_pin.sym} 1360 720 0 1 {name=l85 lab=vdd}
C {pmos_lvt.sym} 1340 800 0 0 {name=Nb_late_pc nfin=1}
C {lab_pin.sym} 1360 800 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1320 800 0 0 {name=l87 lab=ck}
C {nmos_lvt.sym} 1340 880 0 0 {name=Nb_late_nc nfin=1}
C {lab_pin.sym} 1360 880 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1320 880 0 0 {name=l89 lab=ckb}
C {nmos_lvt.sym} 1340 960 0 0 {name=Nb_late_nd nfin=1}
C {lab_pin.sym} 1360 960 0 1 {name=l90 lab=vss}
N 1320 720 1280 720 {lab=b_high}
N 1280 720 1280 840 {lab=b_high}
N 1280 840 1280 960 {lab=b_high}
N 1280 960 1320 960 {lab=b_high}
N 1360 660 1360 690 {lab=vdd}
N 1360 750 1360 770 {lab=b_late_pm}
C {lab_pin.sym} 1360 760 0 1 {name=l91 lab=b_late_pm}
N 1360 830 1360 840 {lab=b_late}
N 1360 840 1360 850 {lab=b_late}
N 1360 910 1360 930 {lab=b_late_nm}
C {lab_pin.sym} 1360 920 0 1 {name=l92 lab=b_late_nm}
N 1360 990 1360 1020 {lab=vss}
N 1360 840 1500 840 {lab=b_late}
C {lab_wire.sym} 1480 840 0 0 {name=l93 lab=b_late}
C {pmos_lvt.sym} 1560 720 0 0 {name=Nselect_b_pd nfin=6}
C {lab_pin.sym} 1580 720 0 1 {name=l94 lab=vdd}
C {pmos_lvt.sym} 1560 800 0 0 {name=Nselect_b_pc nfin=6}
C {lab_pin.sym} 1580 800 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1540 800 0 0 {name=l96 lab=ckb}
C {nmos_lvt.sym} 1560 880 0 0 {name=Nselect_b_nc nfin=5}
C {lab_pin.sym} 1580 880 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1540 880 0 0 {name=l98 lab=ck}
C {nmos_lvt.sym} 1560 960 0 0 {name=Nselect_b_nd nfin=5}
C {lab_pin.sym} 1580 960 0 1 {name=l99 lab=vss}
N 1540 720 1500 720 {lab=b_late}
N 1500 720 1500 840 {lab=b_late}
N 1500 840 1500 960 {lab=b_late}
N 1500 960 1540 960 {lab=b_late}
N 1580 660 1580 690 {lab=vdd}
N 1580 750 1580 770 {lab=select_b_pm}
C {lab_pin.sym} 1580 760 0 1 {name=l100 lab=select_b_pm}
N 1580 830 1580 840 {lab=y_b}
N 1580 840 1580 850 {lab=y_b}
N 1580 910 1580 930 {lab=select_b_nm}
C {lab_pin.sym} 1580 920 0 1 {name=l101 lab=select_b_nm}
N 1580 990 1580 1020 {lab=vss}
