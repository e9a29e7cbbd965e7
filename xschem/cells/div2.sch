v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=ck}
C {ipin.sym} -800 -360 0 0 {name=p2 lab=ckb}
C {ipin.sym} -800 -320 0 0 {name=p3 lab=rst_n}
C {opin.sym} -780 -260 0 0 {name=p4 lab=q}
C {opin.sym} -780 -220 0 0 {name=p5 lab=qb}
C {iopin.sym} -780 -160 0 0 {name=p6 lab=vdd}
C {iopin.sym} -780 -120 0 0 {name=p7 lab=vss}
T {reset} -560 -560 0 0 0.3 0.3 {}
C {pmos_lvt.sym} -500 -460 0 0 {name=Nreset_inv_p nfin=1}
C {nmos_lvt.sym} -500 -340 0 0 {name=Nreset_inv_n nfin=1}
T {1 fin, reset is static} -460 -520 0 0 0.2 0.2 {}
N -580 -400 -520 -400 {lab=rst_n}
N -520 -460 -520 -400 {lab=rst_n}
N -520 -400 -520 -340 {lab=rst_n}
N -480 -430 -480 -400 {lab=rst}
N -480 -400 -480 -370 {lab=rst}
N -480 -400 -400 -400 {lab=rst}
C {lab_pin.sym} -580 -400 0 0 {name=l1 lab=rst_n}
C {lab_pin.sym} -400 -400 0 1 {name=l2 lab=rst}
C {lab_pin.sym} -480 -490 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -480 -460 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -480 -340 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -480 -310 0 1 {name=l6 lab=vss}
T {clock receivers} -620 -200 0 0 0.3 0.3 {}
T {4/6 fins, 17 fins of gate at fan-out 1.7, keeps a 25 ps runt phase of ck8 at ss} -620 -150 0 0 0.2 0.2 {}
C {pmos_lvt.sym} -500 -60 0 0 {name=Nclock_in_p nfin=6}
C {nmos_lvt.sym} -500 60 0 0 {name=Nclock_in_n nfin=4}
N -580 0 -520 0 {lab=ckb}
N -520 -60 -520 0 {lab=ckb}
N -520 0 -520 60 {lab=ckb}
N -480 -30 -480 0 {lab=clock}
N -480 0 -480 30 {lab=clock}
N -480 0 -380 0 {lab=clock}
N -380 0 -280 0 {lab=clock}
C {lab_pin.sym} -580 0 0 0 {name=l7 lab=ckb}
C {lab_pin.sym} -380 0 0 0 {name=l8 lab=clock}
C {lab_pin.sym} -480 -90 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -480 -60 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -480 60 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -480 90 0 1 {name=l12 lab=vss}
C {pmos_lvt.sym} -500 240 0 0 {name=Nclock_b_in_p nfin=6}
C {nmos_lvt.sym} -500 360 0 0 {name=Nclock_b_in_n nfin=4}
N -580 300 -520 300 {lab=ck}
N -520 240 -520 300 {lab=ck}
N -520 300 -520 360 {lab=ck}
N -480 270 -480 300 {lab=clock_b}
N -480 300 -480 330 {lab=clock_b}
N -480 300 -380 300 {lab=clock_b}
N -380 300 -280 300 {lab=clock_b}
C {lab_pin.sym} -580 300 0 0 {name=l13 lab=ck}
C {lab_pin.sym} -380 300 0 0 {name=l14 lab=clock_b}
C {lab_pin.sym} -480 210 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -480 240 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} -480 360 0 1 {name=l17 lab=vss}
C {lab_pin.sym} -480 390 0 1 {name=l18 lab=vss}
T {1 fin, pulls the two phases together} -250 -150 0 0 0.2 0.2 {}
C {pmos_lvt.sym} -260 -60 0 0 {name=Nclock_tie_p nfin=1}
C {nmos_lvt.sym} -260 60 0 0 {name=Nclock_tie_n nfin=1}
N -280 -60 -280 0 {lab=clock}
N -280 0 -280 60 {lab=clock}
N -240 -30 -240 0 {lab=clock_b}
N -240 0 -240 30 {lab=clock_b}
N -240 0 -190 0 {lab=clock_b}
C {lab_pin.sym} -190 0 0 1 {name=l19 lab=clock_b}
C {lab_pin.sym} -240 -90 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} -240 -60 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -240 60 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -240 90 0 1 {name=l23 lab=vss}
C {pmos_lvt.sym} -260 240 0 0 {name=Nclock_b_tie_p nfin=1}
C {nmos_lvt.sym} -260 360 0 0 {name=Nclock_b_tie_n nfin=1}
N -280 240 -280 300 {lab=clock_b}
N -280 300 -280 360 {lab=clock_b}
N -240 270 -240 300 {lab=clock}
N -240 300 -240 330 {lab=clock}
N -240 300 -190 300 {lab=clock}
C {lab_pin.sym} -190 300 0 1 {name=l24 lab=clock}
C {lab_pin.sym} -240 210 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -240 240 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} -240 360 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -240 390 0 1 {name=l28 lab=vss}
T {master, open while ck is low} -20 -200 0 0 0.3 0.3 {}
T {4 fins, opens while ck is low} -20 -90 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 0 0 0 {name=Nmaster_in_n nfin=4}
C {pmos_lvt.sym} 160 0 2 1 {name=Nmaster_in_p nfin=4}
N -60 30 20 30 {lab=qb}
N 20 30 180 30 {lab=qb}
N 20 -30 180 -30 {lab=master}
N 180 -30 300 -30 {lab=master}
C {lab_pin.sym} -60 30 0 0 {name=l29 lab=qb}
C {lab_pin.sym} -20 0 0 0 {name=l30 lab=clock_b}
C {lab_pin.sym} 20 0 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 140 0 0 0 {name=l32 lab=clock}
C {lab_pin.sym} 180 0 0 1 {name=l33 lab=vdd}
N 300 -30 400 -30 {lab=master}
N 300 -30 300 370 {lab=master}
N 300 370 480 370 {lab=master}
C {lab_pin.sym} 300 -30 0 0 {name=l34 lab=master}
T {4 fins n, 3 fins p, stiff master_b for the slave} 400 -240 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 420 -120 0 0 {name=Nmaster_gate_pa nfin=3}
C {pmos_lvt.sym} 560 -120 0 0 {name=Nmaster_gate_pb nfin=3}
C {nmos_lvt.sym} 420 0 0 0 {name=Nmaster_gate_na nfin=4}
C {nmos_lvt.sym} 420 90 0 0 {name=Nmaster_gate_nb nfin=4}
N 400 -120 400 -30 {lab=master}
N 400 -30 400 0 {lab=master}
N 440 -90 440 -60 {lab=master_b}
N 440 -60 440 -30 {lab=master_b}
N 440 -60 580 -60 {lab=master_b}
N 580 -90 580 -60 {lab=master_b}
N 580 -60 660 -60 {lab=master_b}
N 440 30 440 45 {lab=master_gate_x}
N 440 45 440 60 {lab=master_gate_x}
N 440 -150 580 -150 {lab=vdd}
C {lab_pin.sym} 580 -150 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 440 -120 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 540 -120 0 0 {name=l37 lab=rst_n}
C {lab_pin.sym} 580 -120 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 440 45 0 1 {name=l40 lab=master_gate_x}
C {lab_pin.sym} 400 90 0 0 {name=l41 lab=rst_n}
C {lab_pin.sym} 440 90 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 440 120 0 1 {name=l43 lab=vss}
T {1 fin keeper, weak against the input gate} 300 560 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 500 240 0 1 {name=Nmaster_hold_pd nfin=1}
C {pmos_lvt.sym} 500 320 0 1 {name=Nmaster_hold_pc nfin=1}
C {nmos_lvt.sym} 500 420 0 1 {name=Nmaster_hold_nc nfin=1}
C {nmos_lvt.sym} 500 500 0 1 {name=Nmaster_hold_nd nfin=1}
N 480 270 480 280 {lab=master_hold_pm}
N 480 280 480 290 {lab=master_hold_pm}
N 480 350 480 370 {lab=master}
N 480 370 480 390 {lab=master}
N 480 450 480 460 {lab=master_hold_nm}
N 480 460 480 470 {lab=master_hold_nm}
N 660 -60 660 240 {lab=master_b}
N 660 240 520 240 {lab=master_b}
N 660 240 660 500 {lab=master_b}
N 660 500 520 500 {lab=master_b}
C {lab_pin.sym} 480 210 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 480 240 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 480 280 0 0 {name=l46 lab=master_hold_pm}
C {lab_pin.sym} 480 320 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 520 320 0 1 {name=l48 lab=clock_b}
C {lab_pin.sym} 480 420 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 520 420 0 1 {name=l50 lab=clock}
C {lab_pin.sym} 480 460 0 0 {name=l51 lab=master_hold_nm}
C {lab_pin.sym} 480 500 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 480 530 0 0 {name=l53 lab=vss}
T {slave, open while ck is high} 780 -320 0 0 0.3 0.3 {}
T {4 fins, fast slave edge at ss} 780 -90 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 800 0 0 0 {name=Nslave_in_n nfin=4}
C {pmos_lvt.sym} 960 0 2 1 {name=Nslave_in_p nfin=4}
N 660 -60 720 -60 {lab=master_b}
N 720 -60 720 30 {lab=master_b}
N 720 30 820 30 {lab=master_b}
N 820 30 980 30 {lab=master_b}
N 820 -30 980 -30 {lab=slave}
N 980 -30 1060 -30 {lab=slave}
C {lab_pin.sym} 720 -60 0 1 {name=l54 lab=master_b}
C {lab_pin.sym} 780 0 0 0 {name=l55 lab=clock}
C {lab_pin.sym} 820 0 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l57 lab=clock_b}
C {lab_pin.sym} 980 0 0 1 {name=l58 lab=vdd}
N 1060 -30 1060 0 {lab=slave}
N 1060 0 1140 0 {lab=slave}
N 1060 0 1060 330 {lab=slave}
N 1060 330 1220 330 {lab=slave}
C {lab_pin.sym} 1060 -30 0 1 {name=l59 lab=slave}
T {3 fins p in series, 2 fins n, forces slave_b low in reset} 1140 -280 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1160 -180 0 0 {name=Nslave_gate_pb nfin=3}
C {pmos_lvt.sym} 1160 -90 0 0 {name=Nslave_gate_pa nfin=3}
C {nmos_lvt.sym} 1160 30 0 0 {name=Nslave_gate_na nfin=2}
C {nmos_lvt.sym} 1300 30 0 0 {name=Nslave_gate_nb nfin=2}
N 1140 -90 1140 0 {lab=slave}
N 1140 0 1140 30 {lab=slave}
N 1180 -150 1180 -135 {lab=slave_gate_x}
N 1180 -135 1180 -120 {lab=slave_gate_x}
N 1180 -60 1180 -30 {lab=slave_b}
N 1180 -30 1180 0 {lab=slave_b}
N 1180 -30 1320 -30 {lab=slave_b}
N 1320 -30 1320 0 {lab=slave_b}
N 1320 -30 1400 -30 {lab=slave_b}
C {lab_pin.sym} 1180 -210 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1140 -180 0 0 {name=l61 lab=rst}
C {lab_pin.sym} 1180 -180 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1180 -135 0 1 {name=l63 lab=slave_gate_x}
C {lab_pin.sym} 1180 -90 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1180 30 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1180 60 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1280 30 0 0 {name=l67 lab=rst}
C {lab_pin.sym} 1320 30 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1320 60 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1400 -30 0 1 {name=l70 lab=slave_b}
T {1 fin keeper} 1280 140 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1240 200 0 1 {name=Nslave_hold_pd nfin=1}
C {pmos_lvt.sym} 1240 280 0 1 {name=Nslave_hold_pc nfin=1}
C {nmos_lvt.sym} 1240 380 0 1 {name=Nslave_hold_nc nfin=1}
C {nmos_lvt.sym} 1240 460 0 1 {name=Nslave_hold_nd nfin=1}
N 1220 230 1220 240 {lab=slave_hold_pm}
N 1220 240 1220 250 {lab=slave_hold_pm}
N 1220 310 1220 330 {lab=slave}
N 1220 330 1220 350 {lab=slave}
N 1220 410 1220 420 {lab=slave_hold_nm}
N 1220 420 1220 430 {lab=slave_hold_nm}
N 1400 -30 1400 200 {lab=slave_b}
N 1400 200 1260 200 {lab=slave_b}
N 1400 200 1400 460 {lab=slave_b}
N 1400 460 1260 460 {lab=slave_b}
C {lab_pin.sym} 1220 170 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 1220 240 0 0 {name=l73 lab=slave_hold_pm}
C {lab_pin.sym} 1220 280 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1260 280 0 1 {name=l75 lab=clock}
C {lab_pin.sym} 1220 380 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1260 380 0 1 {name=l77 lab=clock_b}
C {lab_pin.sym} 1220 420 0 0 {name=l78 lab=slave_hold_nm}
C {lab_pin.sym} 1220 460 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1220 490 0 0 {name=l80 lab=vss}
T {5/6 fins, next div2 and four latch_mux2 clocks} 1500 -160 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1560 -60 0 0 {name=Nq_drive_p nfin=6}
C {nmos_lvt.sym} 1560 60 0 0 {name=Nq_drive_n nfin=5}
N 1480 0 1540 0 {lab=slave}
N 1540 -60 1540 0 {lab=slave}
N 1540 0 1540 60 {lab=slave}
N 1580 -30 1580 0 {lab=q}
N 1580 0 1580 30 {lab=q}
N 1580 0 1660 0 {lab=q}
C {lab_pin.sym} 1480 0 0 0 {name=l81 lab=slave}
C {lab_pin.sym} 1660 0 0 1 {name=l82 lab=q}
C {lab_pin.sym} 1580 -90 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1580 -60 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 1580 60 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1580 90 0 1 {name=l86 lab=vss}
T {twin of the slave for qb} 640 640 0 0 0.3 0.3 {}
T {3/4 fins, stiff copy of master for the twin} 560 940 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 700 740 0 0 {name=Nmaster_copy_p nfin=4}
C {nmos_lvt.sym} 700 860 0 0 {name=Nmaster_copy_n nfin=3}
N 660 500 660 800 {lab=master_b}
N 660 800 680 800 {lab=master_b}
N 680 740 680 800 {lab=master_b}
N 680 800 680 860 {lab=master_b}
N 720 770 720 800 {lab=master_strong}
N 720 800 720 830 {lab=master_strong}
N 720 800 780 800 {lab=master_strong}
N 780 800 780 830 {lab=master_strong}
N 780 830 920 830 {lab=master_strong}
C {lab_pin.sym} 780 830 0 1 {name=l87 lab=master_strong}
C {lab_pin.sym} 720 710 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 720 740 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 720 860 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 720 890 0 1 {name=l91 lab=vss}
T {4 fins, twin of slave so q and qb switch together} 880 700 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 900 800 0 0 {name=Ntwin_in_n nfin=4}
C {pmos_lvt.sym} 1060 800 2 1 {name=Ntwin_in_p nfin=4}
N 920 830 1080 830 {lab=master_strong}
N 920 770 1080 770 {lab=twin}
N 1080 770 1160 770 {lab=twin}
N 1160 770 1160 1070 {lab=twin}
N 1160 1070 1220 1070 {lab=twin}
N 1160 770 1480 770 {lab=twin}
C {lab_pin.sym} 880 800 0 0 {name=l92 lab=clock}
C {lab_pin.sym} 920 800 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1040 800 0 0 {name=l94 lab=clock_b}
C {lab_pin.sym} 1080 800 0 1 {name=l95 lab=vdd}
T {1 fin keeper} 1280 880 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1240 940 0 1 {name=Ntwin_hold_pd nfin=1}
C {pmos_lvt.sym} 1240 1020 0 1 {name=Ntwin_hold_pc nfin=1}
C {nmos_lvt.sym} 1240 1120 0 1 {name=Ntwin_hold_nc nfin=1}
C {nmos_lvt.sym} 1240 1200 0 1 {name=Ntwin_hold_nd nfin=1}
N 1220 970 1220 980 {lab=twin_hold_pm}
N 1220 980 1220 990 {lab=twin_hold_pm}
N 1220 1050 1220 1070 {lab=twin}
N 1220 1070 1220 1090 {lab=twin}
N 1220 1150 1220 1160 {lab=twin_hold_nm}
N 1220 1160 1220 1170 {lab=twin_hold_nm}
N 1260 940 1360 940 {lab=slave}
N 1360 940 1360 1200 {lab=slave}
N 1360 1200 1260 1200 {lab=slave}
C {lab_pin.sym} 1360 940 0 1 {name=l96 lab=slave}
C {lab_pin.sym} 1220 910 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1220 940 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 1220 980 0 0 {name=l99 lab=twin_hold_pm}
C {lab_pin.sym} 1220 1020 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 1260 1020 0 1 {name=l101 lab=clock}
C {lab_pin.sym} 1220 1120 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1260 1120 0 1 {name=l103 lab=clock_b}
C {lab_pin.sym} 1220 1160 0 0 {name=l104 lab=twin_hold_nm}
C {lab_pin.sym} 1220 1200 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1220 1230 0 0 {name=l106 lab=vss}
C {pmos_lvt.sym} 1560 740 0 0 {name=Nqb_drive_p nfin=6}
C {nmos_lvt.sym} 1560 860 0 0 {name=Nqb_drive_n nfin=5}
N 1480 770 1480 800 {lab=twin}
N 1480 800 1540 800 {lab=twin}
N 1540 740 1540 800 {lab=twin}
N 1540 800 1540 860 {lab=twin}
N 1580 770 1580 800 {lab=qb}
N 1580 800 1580 830 {lab=qb}
N 1580 800 1660 800 {lab=qb}
C {lab_pin.sym} 1480 800 0 0 {name=l107 lab=twin}
C {lab_pin.sym} 1660 800 0 1 {name=l108 lab=qb}
C {lab_pin.sym} 1580 710 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1580 740 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1580 860 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1580 890 0 1 {name=l112 lab=vss}
