v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {output pairs, crossed post pair} 280 -640 0 0 0.3 0.3 {}
T {tail: 33 fixed units and 15 switched between the pairs} 280 -40 0 0 0.3 0.3 {}
T {unit selectors, switched at the gates} 280 240 0 0 0.3 0.3 {}
T {replica unit held at the main tail's own Vds} 1300 -640 0 0 0.3 0.3 {}
C {ipin.sym} -800 -560 0 0 {name=p1 lab=mp}
C {ipin.sym} -800 -520 0 0 {name=p2 lab=mn}
C {ipin.sym} -800 -480 0 0 {name=p3 lab=pp}
C {ipin.sym} -800 -440 0 0 {name=p4 lab=pn}
C {ipin.sym} -800 -400 0 0 {name=p5 lab=pe0}
C {ipin.sym} -800 -360 0 0 {name=p6 lab=pe1}
C {ipin.sym} -800 -320 0 0 {name=p7 lab=pe2}
C {ipin.sym} -800 -280 0 0 {name=p8 lab=pe3}
C {ipin.sym} -800 -240 0 0 {name=p9 lab=pe4}
C {ipin.sym} -800 -200 0 0 {name=p10 lab=pe5}
C {ipin.sym} -800 -160 0 0 {name=p11 lab=pe6}
C {ipin.sym} -800 -120 0 0 {name=p12 lab=pe7}
C {ipin.sym} -800 -80 0 0 {name=p13 lab=pe8}
C {ipin.sym} -800 -40 0 0 {name=p14 lab=pe9}
C {ipin.sym} -800 0 0 0 {name=p15 lab=pe10}
C {ipin.sym} -800 40 0 0 {name=p16 lab=pe11}
C {ipin.sym} -800 80 0 0 {name=p17 lab=pe12}
C {ipin.sym} -800 120 0 0 {name=p18 lab=pe13}
C {ipin.sym} -800 160 0 0 {name=p19 lab=pe14}
C {ipin.sym} -800 200 0 0 {name=p20 lab=vb_drv}
C {opin.sym} -800 240 0 0 {name=p21 lab=txp}
C {opin.sym} -800 280 0 0 {name=p22 lab=txn}
C {iopin.sym} -800 320 0 0 {name=p23 lab=vdd}
C {iopin.sym} -800 360 0 0 {name=p24 lab=vss}
C {res.sym} 300 -500 0 0 {name=Rp value="\{50*rscale\}"}
C {res.sym} 1000 -500 0 0 {name=Rn value="\{50*rscale\}"}
T {50 ohm back terminations} 320 -570 0 0 0.2 0.2 {}
N 300 -530 1000 -530 {lab=vdd}
C {lab_pin.sym} 300 -530 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 300 -470 0 0 {name=l2 lab=txp}
C {lab_pin.sym} 1000 -470 0 1 {name=l3 lab=txn}
C {nmos_lvt.sym} 420 -300 0 0 {name=Nmain_p nfin=768}
C {nmos_lvt.sym} 560 -300 0 1 {name=Nmain_n nfin=768}
T {768 fins, 16 a unit: 8 mA at 0.49 V Vgs leaves 0.16 V on the tail and the pair at ss} 380 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -330 0 1 {name=l4 lab=txn}
C {lab_pin.sym} 540 -330 0 0 {name=l5 lab=txp}
C {lab_pin.sym} 400 -300 0 0 {name=l6 lab=mp}
C {lab_pin.sym} 580 -300 0 1 {name=l7 lab=mn}
C {lab_pin.sym} 440 -300 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 540 -300 0 0 {name=l9 lab=vss}
N 440 -270 440 -240 {lab=main}
N 440 -240 500 -240 {lab=main}
N 500 -240 540 -240 {lab=main}
N 540 -240 540 -270 {lab=main}
C {nmos_lvt.sym} 760 -300 0 0 {name=Npost_p nfin=320}
C {nmos_lvt.sym} 900 -300 0 1 {name=Npost_n nfin=320}
T {320 fins: at 15 units the same density as the main pair, so both tails sit at one Vds} 720 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -330 0 1 {name=l10 lab=txp}
C {lab_pin.sym} 880 -330 0 0 {name=l11 lab=txn}
C {lab_pin.sym} 740 -300 0 0 {name=l12 lab=pp}
C {lab_pin.sym} 920 -300 0 1 {name=l13 lab=pn}
C {lab_pin.sym} 780 -300 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 880 -300 0 0 {name=l15 lab=vss}
N 780 -270 780 -240 {lab=post}
N 780 -240 840 -240 {lab=post}
N 840 -240 880 -240 {lab=post}
N 880 -240 880 -270 {lab=post}
C {nmos_lvt.sym} 380 -100 0 0 {name=Nfixed nfin=528}
T {33 units of 16 fins, never switched} 300 -170 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 480 -100 0 0 {name=Ntail_main[14:0] nfin=16}
C {nmos_lvt.sym} 820 -100 0 0 {name=Ntail_post[14:0] nfin=16}
T {16 fins a unit, 167 uA} 560 -170 0 0 0.2 0.2 {}
N 500 -240 500 -160 {lab=main}
N 500 -160 500 -130 {lab=main}
N 400 -130 400 -160 {lab=main}
N 400 -160 500 -160 {lab=main}
N 840 -240 840 -130 {lab=post}
C {lab_pin.sym} 360 -100 0 0 {name=l16 lab=unit_gate}
C {lab_pin.sym} 460 -100 0 0 {name=l17 lab=gate_main[14:0]}
C {lab_pin.sym} 800 -100 0 0 {name=l18 lab=gate_post[14:0]}
C {lab_pin.sym} 400 -70 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 500 -70 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 840 -70 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 400 -100 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 500 -100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 840 -100 0 1 {name=l24 lab=vss}
C {pmos_lvt.sym} 400 360 0 0 {name=Nsel_main_p[14:0] nfin=2}
C {nmos_lvt.sym} 400 450 0 0 {name=Nsel_main_n[14:0] nfin=2}
T {2 fins: a unit gate settles in 20 ps, no dc current} 300 290 0 0 0.2 0.2 {}
N 380 360 360 360 {lab=pe14,pe13,pe12,pe11,pe10,pe9,pe8,pe7,pe6,pe5,pe4,pe3,pe2,pe1,pe0}
N 360 360 360 450 {lab=pe14,pe13,pe12,pe11,pe10,pe9,pe8,pe7,pe6,pe5,pe4,pe3,pe2,pe1,pe0}
N 360 450 380 450 {lab=pe14,pe13,pe12,pe11,pe10,pe9,pe8,pe7,pe6,pe5,pe4,pe3,pe2,pe1,pe0}
C {lab_pin.sym} 360 360 0 0 {name=l25 lab=pe14,pe13,pe12,pe11,pe10,pe9,pe8,pe7,pe6,pe5,pe4,pe3,pe2,pe1,pe0}
N 420 390 420 420 {lab=gate_main[14:0]}
C {lab_pin.sym} 420 390 0 1 {name=l26 lab=gate_main[14:0]}
C {lab_pin.sym} 420 330 0 1 {name=l27 lab=unit_gate}
C {lab_pin.sym} 420 480 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 420 360 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 420 450 0 1 {name=l30 lab=vss}
C {pmos_lvt.sym} 700 360 0 0 {name=Nsel_post_p[14:0] nfin=2}
C {nmos_lvt.sym} 700 450 0 0 {name=Nsel_post_n[14:0] nfin=2}
T {second inverter, on when the main gate is low} 620 290 0 0 0.2 0.2 {}
N 680 360 660 360 {lab=gate_main[14:0]}
N 660 360 660 450 {lab=gate_main[14:0]}
N 660 450 680 450 {lab=gate_main[14:0]}
C {lab_pin.sym} 660 360 0 0 {name=l31 lab=gate_main[14:0]}
N 720 390 720 420 {lab=gate_post[14:0]}
C {lab_pin.sym} 720 390 0 1 {name=l32 lab=gate_post[14:0]}
C {lab_pin.sym} 720 330 0 1 {name=l33 lab=unit_gate}
C {lab_pin.sym} 720 480 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 720 360 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 720 450 0 1 {name=l36 lab=vss}
C {pmos_lvt.sym} 1300 -460 0 0 {name=Nfeed_top nfin=42}
C {pmos_lvt.sym} 1300 -380 0 0 {name=Nfeed_bot nfin=42}
T {stack of two 42-fin devices, 10/3 of the 50 uA reference: 167 uA into the replica} 1340 -500 0 0 0.2 0.2 {}
N 1280 -460 1260 -460 {lab=vb_drv}
N 1260 -460 1260 -380 {lab=vb_drv}
N 1260 -380 1280 -380 {lab=vb_drv}
C {lab_pin.sym} 1260 -460 0 0 {name=l37 lab=vb_drv}
C {lab_pin.sym} 1320 -490 0 1 {name=l38 lab=vdd}
N 1320 -430 1320 -420 {lab=feed_mid}
N 1320 -420 1320 -410 {lab=feed_mid}
C {lab_pin.sym} 1320 -460 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1320 -380 0 1 {name=l40 lab=vdd}
C {nmos_lvt.sym} 1300 -260 0 0 {name=Nreplica nfin=16}
T {one unit, 16 fins} 1340 -230 0 0 0.2 0.2 {}
N 1320 -350 1320 -320 {lab=replica}
N 1320 -320 1320 -290 {lab=replica}
C {lab_pin.sym} 1320 -320 0 1 {name=l41 lab=replica}
C {lab_pin.sym} 1280 -260 0 0 {name=l42 lab=unit_gate}
C {lab_pin.sym} 1320 -230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1320 -260 0 1 {name=l44 lab=vss}
C {res.sym} 1500 -200 0 0 {name=Rsense value="\{20k*rscale\}"}
C {capa.sym} 1500 -100 0 0 {name=Csense value="\{1p*cscale\}"}
T {20 ns on the main tail, so the amplifier sees its mean} 1530 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -230 0 0 {name=l45 lab=main}
N 1500 -170 1500 -150 {lab=sense}
N 1500 -150 1500 -130 {lab=sense}
C {lab_pin.sym} 1500 -150 0 0 {name=l46 lab=sense}
C {lab_pin.sym} 1500 -70 0 0 {name=l47 lab=vss}
C {pmos_lvt.sym} 1700 -460 0 0 {name=Nota_tail nfin=2}
T {16 uA} 1740 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 -460 0 0 {name=l48 lab=vb_drv}
C {lab_pin.sym} 1720 -490 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1720 -460 0 1 {name=l50 lab=vdd}
C {pmos_lvt.sym} 1660 -340 0 0 {name=Nota_sense nfin=4}
C {pmos_lvt.sym} 1780 -340 0 1 {name=Nota_replica nfin=4}
T {pmos pair, inputs at 0.16 to 0.35 V} 1820 -360 0 0 0.2 0.2 {}
N 1720 -430 1720 -400 {lab=ota_tail}
N 1680 -400 1720 -400 {lab=ota_tail}
N 1720 -400 1760 -400 {lab=ota_tail}
N 1680 -400 1680 -370 {lab=ota_tail}
N 1760 -400 1760 -370 {lab=ota_tail}
C {lab_pin.sym} 1640 -340 0 0 {name=l51 lab=sense}
C {lab_pin.sym} 1800 -340 0 1 {name=l52 lab=replica}
C {lab_pin.sym} 1680 -340 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1760 -340 0 0 {name=l54 lab=vdd}
C {nmos_lvt.sym} 1660 -220 0 0 {name=Nota_diode nfin=2}
C {nmos_lvt.sym} 1780 -220 0 1 {name=Nota_mirror nfin=2}
T {2 fins, mirror load} 1820 -200 0 0 0.2 0.2 {}
N 1680 -310 1680 -280 {lab=ota_diode}
N 1680 -280 1680 -250 {lab=ota_diode}
N 1640 -220 1620 -220 {lab=ota_diode}
N 1620 -220 1620 -280 {lab=ota_diode}
N 1620 -280 1680 -280 {lab=ota_diode}
N 1760 -310 1760 -280 {lab=ota_out}
N 1760 -280 1760 -250 {lab=ota_out}
C {lab_pin.sym} 1800 -220 0 1 {name=l55 lab=ota_diode}
C {lab_pin.sym} 1680 -190 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1760 -190 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1680 -220 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1760 -220 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1760 -280 0 0 {name=l60 lab=ota_out}
C {capa.sym} 2000 -460 0 0 {name=Ccomp value="\{2p*cscale\}"}
T {dominant pole, 70 deg margin at tt} 2030 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -490 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2000 -430 0 0 {name=l62 lab=ota_out}
C {pmos_lvt.sym} 2200 -460 0 0 {name=Ngate_drive nfin=8}
C {nmos_lvt.sym} 2200 -340 0 0 {name=Ngate_diode nfin=4}
T {diode holds unit_gate low-ohmic against gate kicks; 8:4 fins keep ota_out near mid-rail} 2240 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 -460 0 0 {name=l63 lab=ota_out}
C {lab_pin.sym} 2220 -490 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 2220 -460 0 1 {name=l65 lab=vdd}
N 2220 -430 2220 -400 {lab=unit_gate}
N 2220 -400 2220 -370 {lab=unit_gate}
N 2180 -340 2160 -340 {lab=unit_gate}
N 2160 -340 2160 -400 {lab=unit_gate}
N 2160 -400 2220 -400 {lab=unit_gate}
N 2220 -400 2360 -400 {lab=unit_gate}
C {lab_pin.sym} 2360 -400 0 1 {name=l66 lab=unit_gate}
C {lab_pin.sym} 2220 -310 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2220 -340 0 1 {name=l68 lab=vss}
C {capa.sym} 2360 -340 0 0 {name=Cgate value="\{200f*cscale\}"}
N 2360 -400 2360 -370 {lab=unit_gate}
C {lab_pin.sym} 2360 -310 0 0 {name=l69 lab=vss}
T {decouples unit_gate} 2390 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -240 0 0 {name=l70 lab=main}
C {lab_pin.sym} 780 -240 0 0 {name=l71 lab=post}
C {lab_pin.sym} 1320 -420 0 1 {name=l72 lab=feed_mid}
C {lab_pin.sym} 1720 -400 0 1 {name=l73 lab=ota_tail}
C {lab_pin.sym} 1620 -280 0 0 {name=l74 lab=ota_diode}
