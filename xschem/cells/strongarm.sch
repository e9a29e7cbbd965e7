v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {2 fins each, precharge in the 0.5 ns low phase} 760 -470 0 0 0.2 0.2 {}
T {4 fins n and p, regenerative pair} 1260 -290 0 0 0.2 0.2 {}
T {12 fins, input near vdd/2 from the filter} 600 90 0 0 0.2 0.2 {}
T {16 fins, 7.4 uA average at a 1 GHz strobe, tt} 1040 90 0 0 0.2 0.2 {}
T {trim 1, 2, 4, 8 fins beside the 12-fin pair, about 3.8 mV a fin near zero
each switch has twice the fins of its trim device} -20 -250 0 0 0.2 0.2 {}
T {1 fin, static decode of the sign and magnitude} 200 310 0 0 0.2 0.2 {}
T {2 fins, nand sr latch holds the decision while op and on precharge high} 2240 -40 0 0 0.2 0.2 {}
T {1 fin, cmp_out to the logic} 2940 -170 0 0 0.2 0.2 {}
C {ipin.sym} -340 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -340 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} -340 -320 0 0 {name=p3 lab=clk}
C {ipin.sym} -340 -280 0 0 {name=p4 lab=trim0}
C {ipin.sym} -340 -240 0 0 {name=p5 lab=trim1}
C {ipin.sym} -340 -200 0 0 {name=p6 lab=trim2}
C {ipin.sym} -340 -160 0 0 {name=p7 lab=trim3}
C {ipin.sym} -340 -120 0 0 {name=p8 lab=trim4}
C {opin.sym} 2980 -210 0 0 {name=p9 lab=out}
C {iopin.sym} -340 -80 0 1 {name=p10 lab=vdd}
C {iopin.sym} -340 -40 0 1 {name=p11 lab=vss}
N 760 -400 2900 -400 {lab=vdd}
C {lab_pin.sym} 760 -400 0 0 {name=l1 lab=vdd}
C {pmos_lvt.sym} 780 -330 0 0 {name=Nreset_op nfin=2}
C {lab_pin.sym} 800 -330 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 760 -330 0 0 {name=l3 lab=clk}
C {pmos_lvt.sym} 940 -330 0 1 {name=Nload_p nfin=4}
C {lab_pin.sym} 920 -330 0 0 {name=l4 lab=vdd}
C {pmos_lvt.sym} 1060 -330 0 0 {name=Nload_n nfin=4}
C {lab_pin.sym} 1080 -330 0 1 {name=l5 lab=vdd}
C {pmos_lvt.sym} 1220 -330 0 1 {name=Nreset_on nfin=2}
C {lab_pin.sym} 1200 -330 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 1240 -330 0 1 {name=l7 lab=clk}
N 800 -400 800 -360 {lab=vdd}
N 920 -400 920 -360 {lab=vdd}
N 1080 -400 1080 -360 {lab=vdd}
N 1200 -400 1200 -360 {lab=vdd}
N 800 -300 920 -300 {lab=op}
C {lab_wire.sym} 880 -300 0 0 {name=l8 lab=op}
N 920 -300 920 -240 {lab=op}
N 1200 -300 1080 -300 {lab=on}
C {lab_wire.sym} 1140 -300 0 0 {name=l9 lab=on}
N 1080 -300 1080 -240 {lab=on}
C {nmos_lvt.sym} 940 -210 0 1 {name=Nreg_p nfin=4}
C {lab_pin.sym} 920 -210 0 0 {name=l10 lab=vss}
C {nmos_lvt.sym} 1060 -210 0 0 {name=Nreg_n nfin=4}
C {lab_pin.sym} 1080 -210 0 1 {name=l11 lab=vss}
N 960 -330 960 -290 {lab=on}
N 960 -290 960 -210 {lab=on}
N 1040 -330 1040 -290 {lab=op}
N 1040 -290 1040 -210 {lab=op}
N 960 -290 1080 -250 {lab=on}
N 1040 -290 920 -250 {lab=op}
N 920 -180 920 -150 {lab=dp}
N 920 -150 920 -120 {lab=dp}
N 1080 -180 1080 -150 {lab=dn}
N 1080 -150 1080 -120 {lab=dn}
N 920 -150 20 -150 {lab=dp}
C {lab_wire.sym} 900 -150 0 0 {name=l12 lab=dp}
N 1080 -150 1980 -150 {lab=dn}
C {lab_wire.sym} 1240 -150 0 0 {name=l13 lab=dn}
C {pmos_lvt.sym} 820 -210 0 0 {name=Nreset_dp nfin=2}
C {lab_pin.sym} 840 -210 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 800 -210 0 0 {name=l15 lab=clk}
N 840 -240 840 -260 {lab=vdd}
C {lab_pin.sym} 840 -260 0 1 {name=l16 lab=vdd}
N 840 -180 840 -150 {lab=dp}
C {pmos_lvt.sym} 1180 -210 0 1 {name=Nreset_dn nfin=2}
C {lab_pin.sym} 1160 -210 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1200 -210 0 1 {name=l18 lab=clk}
N 1160 -240 1160 -260 {lab=vdd}
C {lab_pin.sym} 1160 -260 0 0 {name=l19 lab=vdd}
N 1160 -180 1160 -150 {lab=dn}
C {nmos_lvt.sym} 900 -90 0 0 {name=Ninp nfin=12}
C {lab_pin.sym} 920 -90 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 880 -90 0 0 {name=l21 lab=inp}
C {nmos_lvt.sym} 1100 -90 0 1 {name=Ninn nfin=12}
C {lab_pin.sym} 1080 -90 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1120 -90 0 1 {name=l23 lab=inn}
N 920 -60 920 60 {lab=tail}
N 1080 -60 1080 60 {lab=tail}
N 20 60 1000 60 {lab=tail}
N 1000 60 1980 60 {lab=tail}
C {lab_wire.sym} 980 60 0 0 {name=l24 lab=tail}
N 1000 60 1000 90 {lab=tail}
C {nmos_lvt.sym} 980 120 0 0 {name=Ntail nfin=16}
C {lab_pin.sym} 1000 120 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 960 120 0 0 {name=l26 lab=clk}
N 1000 150 1000 190 {lab=vss}
C {lab_pin.sym} 1000 190 0 1 {name=l27 lab=vss}
C {nmos_lvt.sym} 720 -90 0 0 {name=Ntrim0_pos nfin=1}
C {lab_pin.sym} 740 -90 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 700 -90 0 0 {name=l29 lab=inp}
C {nmos_lvt.sym} 720 0 0 0 {name=Ntrim0_pos_sw nfin=2}
C {lab_pin.sym} 740 0 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=l31 lab=trim0_pos_en}
N 740 -150 740 -120 {lab=dp}
N 740 -60 740 -30 {lab=trim0_pos_s}
C {lab_pin.sym} 740 -50 0 1 {name=l32 lab=trim0_pos_s}
N 740 30 740 60 {lab=tail}
C {nmos_lvt.sym} 480 -90 0 0 {name=Ntrim1_pos nfin=2}
C {lab_pin.sym} 500 -90 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 460 -90 0 0 {name=l34 lab=inp}
C {nmos_lvt.sym} 480 0 0 0 {name=Ntrim1_pos_sw nfin=4}
C {lab_pin.sym} 500 0 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 460 0 0 0 {name=l36 lab=trim1_pos_en}
N 500 -150 500 -120 {lab=dp}
N 500 -60 500 -30 {lab=trim1_pos_s}
C {lab_pin.sym} 500 -50 0 1 {name=l37 lab=trim1_pos_s}
N 500 30 500 60 {lab=tail}
C {nmos_lvt.sym} 240 -90 0 0 {name=Ntrim2_pos nfin=4}
C {lab_pin.sym} 260 -90 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 220 -90 0 0 {name=l39 lab=inp}
C {nmos_lvt.sym} 240 0 0 0 {name=Ntrim2_pos_sw nfin=8}
C {lab_pin.sym} 260 0 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l41 lab=trim2_pos_en}
N 260 -150 260 -120 {lab=dp}
N 260 -60 260 -30 {lab=trim2_pos_s}
C {lab_pin.sym} 260 -50 0 1 {name=l42 lab=trim2_pos_s}
N 260 30 260 60 {lab=tail}
C {nmos_lvt.sym} 0 -90 0 0 {name=Ntrim3_pos nfin=8}
C {lab_pin.sym} 20 -90 0 1 {name=l43 lab=vss}
C {lab_pin.sym} -20 -90 0 0 {name=l44 lab=inp}
C {nmos_lvt.sym} 0 0 0 0 {name=Ntrim3_pos_sw nfin=16}
C {lab_pin.sym} 20 0 0 1 {name=l45 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l46 lab=trim3_pos_en}
N 20 -150 20 -120 {lab=dp}
N 20 -60 20 -30 {lab=trim3_pos_s}
C {lab_pin.sym} 20 -50 0 1 {name=l47 lab=trim3_pos_s}
N 20 30 20 60 {lab=tail}
C {nmos_lvt.sym} 1280 -90 0 1 {name=Ntrim0_neg nfin=1}
C {lab_pin.sym} 1260 -90 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1300 -90 0 1 {name=l49 lab=inn}
C {nmos_lvt.sym} 1280 0 0 1 {name=Ntrim0_neg_sw nfin=2}
C {lab_pin.sym} 1260 0 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l51 lab=trim0_neg_en}
N 1260 -150 1260 -120 {lab=dn}
N 1260 -60 1260 -30 {lab=trim0_neg_s}
C {lab_pin.sym} 1260 -50 0 0 {name=l52 lab=trim0_neg_s}
N 1260 30 1260 60 {lab=tail}
C {nmos_lvt.sym} 1520 -90 0 1 {name=Ntrim1_neg nfin=2}
C {lab_pin.sym} 1500 -90 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1540 -90 0 1 {name=l54 lab=inn}
C {nmos_lvt.sym} 1520 0 0 1 {name=Ntrim1_neg_sw nfin=4}
C {lab_pin.sym} 1500 0 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1540 0 0 1 {name=l56 lab=trim1_neg_en}
N 1500 -150 1500 -120 {lab=dn}
N 1500 -60 1500 -30 {lab=trim1_neg_s}
C {lab_pin.sym} 1500 -50 0 0 {name=l57 lab=trim1_neg_s}
N 1500 30 1500 60 {lab=tail}
C {nmos_lvt.sym} 1760 -90 0 1 {name=Ntrim2_neg nfin=4}
C {lab_pin.sym} 1740 -90 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1780 -90 0 1 {name=l59 lab=inn}
C {nmos_lvt.sym} 1760 0 0 1 {name=Ntrim2_neg_sw nfin=8}
C {lab_pin.sym} 1740 0 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 1780 0 0 1 {name=l61 lab=trim2_neg_en}
N 1740 -150 1740 -120 {lab=dn}
N 1740 -60 1740 -30 {lab=trim2_neg_s}
C {lab_pin.sym} 1740 -50 0 0 {name=l62 lab=trim2_neg_s}
N 1740 30 1740 60 {lab=tail}
C {nmos_lvt.sym} 2000 -90 0 1 {name=Ntrim3_neg nfin=8}
C {lab_pin.sym} 1980 -90 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2020 -90 0 1 {name=l64 lab=inn}
C {nmos_lvt.sym} 2000 0 0 1 {name=Ntrim3_neg_sw nfin=16}
C {lab_pin.sym} 1980 0 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l66 lab=trim3_neg_en}
N 1980 -150 1980 -120 {lab=dn}
N 1980 -60 1980 -30 {lab=trim3_neg_s}
C {lab_pin.sym} 1980 -50 0 0 {name=l67 lab=trim3_neg_s}
N 1980 30 1980 60 {lab=tail}
N 120 360 1340 360 {lab=vdd}
N 120 660 1340 660 {lab=vss}
C {lab_pin.sym} 120 360 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 120 660 0 0 {name=l69 lab=vss}
C {pmos_lvt.sym} 140 440 0 0 {name=Nmag_inv_p[3:0] nfin=1}
C {lab_pin.sym} 160 440 0 1 {name=l70 lab=vdd}
C {nmos_lvt.sym} 140 560 0 0 {name=Nmag_inv_n[3:0] nfin=1}
C {lab_pin.sym} 160 560 0 1 {name=l71 lab=vss}
N 160 360 160 410 {lab=vdd}
N 160 590 160 660 {lab=vss}
N 80 500 120 500 {lab=trim[3..0]}
C {lab_pin.sym} 80 500 0 0 {name=l72 lab=trim[3..0]}
N 120 440 120 500 {lab=trim[3..0]}
N 120 500 120 560 {lab=trim[3..0]}
N 160 470 160 500 {lab=trim[3..0]_b}
N 160 500 160 530 {lab=trim[3..0]_b}
N 160 500 300 500 {lab=trim[3..0]_b}
C {lab_wire.sym} 290 500 0 0 {name=l73 lab=trim[3..0]_b}
C {pmos_lvt.sym} 400 420 0 0 {name=Npos_pa[3:0] nfin=1}
C {lab_pin.sym} 420 420 0 1 {name=l74 lab=vdd}
C {pmos_lvt.sym} 400 500 0 0 {name=Npos_pb[3:0] nfin=1}
C {lab_pin.sym} 420 500 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 380 500 0 0 {name=l76 lab=trim4}
C {nmos_lvt.sym} 400 600 0 0 {name=Npos_na[3:0] nfin=1}
C {lab_pin.sym} 420 600 0 1 {name=l77 lab=vss}
C {nmos_lvt.sym} 540 600 0 1 {name=Npos_nb[3:0] nfin=1}
C {lab_pin.sym} 520 600 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 560 600 0 1 {name=l79 lab=trim4}
N 380 420 300 420 {lab=trim[3..0]_b}
N 300 420 300 500 {lab=trim[3..0]_b}
N 300 500 300 600 {lab=trim[3..0]_b}
N 300 600 380 600 {lab=trim[3..0]_b}
N 420 360 420 390 {lab=vdd}
N 420 450 420 470 {lab=npos[3..0]_x}
C {lab_pin.sym} 420 460 0 1 {name=l80 lab=npos[3..0]_x}
N 420 530 420 550 {lab=trim[3..0]_pos_en}
N 420 550 420 570 {lab=trim[3..0]_pos_en}
N 420 550 520 550 {lab=trim[3..0]_pos_en}
N 520 550 520 570 {lab=trim[3..0]_pos_en}
N 520 550 620 550 {lab=trim[3..0]_pos_en}
C {lab_pin.sym} 620 550 0 1 {name=l81 lab=trim[3..0]_pos_en}
N 420 630 420 660 {lab=vss}
N 520 630 520 660 {lab=vss}
C {pmos_lvt.sym} 900 420 0 0 {name=Nneg_pa[3:0] nfin=1}
C {lab_pin.sym} 920 420 0 1 {name=l82 lab=vdd}
C {pmos_lvt.sym} 900 500 0 0 {name=Nneg_pb[3:0] nfin=1}
C {lab_pin.sym} 920 500 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 880 500 0 0 {name=l84 lab=sign_b}
C {nmos_lvt.sym} 900 600 0 0 {name=Nneg_na[3:0] nfin=1}
C {lab_pin.sym} 920 600 0 1 {name=l85 lab=vss}
C {nmos_lvt.sym} 1040 600 0 1 {name=Nneg_nb[3:0] nfin=1}
C {lab_pin.sym} 1020 600 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l87 lab=sign_b}
N 880 420 800 420 {lab=trim[3..0]_b}
N 800 420 800 500 {lab=trim[3..0]_b}
N 800 500 800 600 {lab=trim[3..0]_b}
N 800 600 880 600 {lab=trim[3..0]_b}
C {lab_pin.sym} 800 500 0 0 {name=l88 lab=trim[3..0]_b}
N 920 360 920 390 {lab=vdd}
N 920 450 920 470 {lab=nneg[3..0]_x}
C {lab_pin.sym} 920 460 0 1 {name=l89 lab=nneg[3..0]_x}
N 920 530 920 550 {lab=trim[3..0]_neg_en}
N 920 550 920 570 {lab=trim[3..0]_neg_en}
N 920 550 1020 550 {lab=trim[3..0]_neg_en}
N 1020 550 1020 570 {lab=trim[3..0]_neg_en}
N 1020 550 1120 550 {lab=trim[3..0]_neg_en}
C {lab_pin.sym} 1120 550 0 1 {name=l90 lab=trim[3..0]_neg_en}
N 920 630 920 660 {lab=vss}
N 1020 630 1020 660 {lab=vss}
C {pmos_lvt.sym} 1300 440 0 0 {name=Nsign_inv_p nfin=1}
C {lab_pin.sym} 1320 440 0 1 {name=l91 lab=vdd}
C {nmos_lvt.sym} 1300 560 0 0 {name=Nsign_inv_n nfin=1}
C {lab_pin.sym} 1320 560 0 1 {name=l92 lab=vss}
N 1320 360 1320 410 {lab=vdd}
N 1320 590 1320 660 {lab=vss}
N 1240 500 1280 500 {lab=trim4}
C {lab_pin.sym} 1240 500 0 0 {name=l93 lab=trim4}
N 1280 440 1280 500 {lab=trim4}
N 1280 500 1280 560 {lab=trim4}
N 1320 470 1320 500 {lab=sign_b}
N 1320 500 1320 530 {lab=sign_b}
N 1320 500 1400 500 {lab=sign_b}
C {lab_pin.sym} 1400 500 0 1 {name=l94 lab=sign_b}
N 2300 -60 2920 -60 {lab=vss}
C {lab_pin.sym} 2920 -60 0 1 {name=l95 lab=vss}
C {pmos_lvt.sym} 2300 -330 0 0 {name=Nsr_q_pa nfin=2}
C {lab_pin.sym} 2320 -330 0 1 {name=l96 lab=vdd}
C {pmos_lvt.sym} 2420 -330 0 1 {name=Nsr_q_pb nfin=2}
C {lab_pin.sym} 2400 -330 0 0 {name=l97 lab=vdd}
C {nmos_lvt.sym} 2300 -210 0 0 {name=Nsr_q_na nfin=2}
C {lab_pin.sym} 2320 -210 0 1 {name=l98 lab=vss}
C {nmos_lvt.sym} 2300 -130 0 0 {name=Nsr_q_nb nfin=2}
C {lab_pin.sym} 2320 -130 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2280 -130 0 0 {name=l100 lab=qb}
N 2320 -400 2320 -360 {lab=vdd}
N 2400 -400 2400 -360 {lab=vdd}
N 2320 -300 2320 -270 {lab=q}
N 2400 -300 2400 -270 {lab=q}
N 2320 -270 2360 -270 {lab=q}
N 2360 -270 2400 -270 {lab=q}
N 2320 -270 2320 -240 {lab=q}
N 2320 -180 2320 -160 {lab=sr_q_x}
C {lab_pin.sym} 2320 -170 0 1 {name=l101 lab=sr_q_x}
N 2320 -100 2320 -60 {lab=vss}
N 2280 -330 2240 -330 {lab=op}
N 2240 -330 2240 -270 {lab=op}
N 2240 -270 2240 -210 {lab=op}
N 2240 -210 2280 -210 {lab=op}
N 2200 -270 2240 -270 {lab=op}
C {lab_pin.sym} 2200 -270 0 0 {name=l102 lab=op}
C {pmos_lvt.sym} 2580 -330 0 0 {name=Nsr_qb_pb nfin=2}
C {lab_pin.sym} 2600 -330 0 1 {name=l103 lab=vdd}
C {pmos_lvt.sym} 2700 -330 0 1 {name=Nsr_qb_pa nfin=2}
C {lab_pin.sym} 2680 -330 0 0 {name=l104 lab=vdd}
C {nmos_lvt.sym} 2700 -210 0 1 {name=Nsr_qb_na nfin=2}
C {lab_pin.sym} 2680 -210 0 0 {name=l105 lab=vss}
C {nmos_lvt.sym} 2700 -130 0 1 {name=Nsr_qb_nb nfin=2}
C {lab_pin.sym} 2680 -130 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 2720 -130 0 1 {name=l107 lab=q}
N 2600 -400 2600 -360 {lab=vdd}
N 2680 -400 2680 -360 {lab=vdd}
N 2600 -300 2600 -270 {lab=qb}
N 2680 -300 2680 -270 {lab=qb}
N 2600 -270 2640 -270 {lab=qb}
N 2640 -270 2680 -270 {lab=qb}
N 2680 -270 2680 -240 {lab=qb}
N 2680 -180 2680 -160 {lab=sr_qb_x}
C {lab_pin.sym} 2680 -170 0 0 {name=l108 lab=sr_qb_x}
N 2680 -100 2680 -60 {lab=vss}
N 2720 -330 2760 -330 {lab=on}
N 2760 -330 2760 -270 {lab=on}
N 2760 -270 2760 -210 {lab=on}
N 2760 -210 2720 -210 {lab=on}
N 2760 -270 2800 -270 {lab=on}
C {lab_pin.sym} 2800 -270 0 1 {name=l109 lab=on}
N 2440 -330 2640 -270 {lab=qb}
N 2560 -330 2360 -270 {lab=q}
C {lab_wire.sym} 2350 -270 0 0 {name=l113 lab=q}
C {lab_wire.sym} 2670 -270 0 0 {name=l114 lab=qb}
C {pmos_lvt.sym} 2880 -270 0 0 {name=Nout_p nfin=1}
C {lab_pin.sym} 2900 -270 0 1 {name=l110 lab=vdd}
C {nmos_lvt.sym} 2880 -150 0 0 {name=Nout_n nfin=1}
C {lab_pin.sym} 2900 -150 0 1 {name=l111 lab=vss}
N 2820 -210 2860 -210 {lab=qb}
C {lab_pin.sym} 2820 -210 0 0 {name=l112 lab=qb}
N 2860 -270 2860 -210 {lab=qb}
N 2860 -210 2860 -150 {lab=qb}
N 2900 -400 2900 -300 {lab=vdd}
N 2900 -240 2900 -210 {lab=out}
N 2900 -210 2900 -180 {lab=out}
N 2900 -210 2980 -210 {lab=out}
N 2900 -120 2900 -60 {lab=vss}
