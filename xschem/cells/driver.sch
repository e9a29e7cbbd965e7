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
T {replica unit held at the tail units' own mean Vds} 1300 -640 0 0 0.3 0.3 {}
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
T {768 fins, 16 a unit: 8 mA at 0.46 V Vgs leaves 0.16 V on the tail and on the pair at ss} 380 -420 0 0 0.2 0.2 {}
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
C {capa.sym} 620 -180 0 0 {name=Ctail_main value="\{0.4p*cscale\}"}
C {capa.sym} 960 -180 0 0 {name=Ctail_post value="\{0.2p*cscale\}"}
T {hold the common nodes through the pairs' crossing; 0.4 pF puts zero-code de-emphasis at -0.26 dB at ss and +0.22 dB at ff, more overshoots at ff} 600 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -210 0 1 {name=l100 lab=main}
C {lab_pin.sym} 620 -150 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 960 -210 0 1 {name=l102 lab=post}
C {lab_pin.sym} 960 -150 0 1 {name=l103 lab=vss}
C {pmos_lvt.sym} 400 360 0 0 {name=Nsel_main_p[14:0] nfin=2}
C {nmos_lvt.sym} 400 450 0 0 {name=Nsel_main_n[14:0] nfin=2}
T {2 fins, switching gates only} 300 290 0 0 0.2 0.2 {}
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
T {stack of two 42-fin devices, 10/3 of the 50 uA reference: about 170 uA into the replica} 1340 -500 0 0 0.2 0.2 {}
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
C {res.sym} 1500 -200 0 0 {name=Rsense_fixed[32:0] value="\{500k*rscale\}"}
C {res.sym} 1600 -140 0 0 {name=Rsense_unit[14:0] value="\{500k*rscale\}"}
T {500k a unit: sense is the mean drain voltage of all 48 units, main or post as each is switched} 1440 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -230 0 0 {name=l45 lab=main}
N 1420 -170 1500 -170 {lab=sense}
N 1500 -170 1600 -170 {lab=sense}
C {lab_pin.sym} 1420 -170 0 0 {name=l46 lab=sense}
C {capa.sym} 1420 -140 0 0 {name=Csense value="\{0.5p*cscale\}"}
T {5 ns with the 10k of the network} 1250 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -110 0 0 {name=l47 lab=vss}
N 1600 -110 1600 -90 {lab=sense_tap[14:0]}
N 1600 -90 1600 -70 {lab=sense_tap[14:0]}
N 1600 -90 1720 -90 {lab=sense_tap[14:0]}
N 1720 -90 1720 -70 {lab=sense_tap[14:0]}
C {lab_pin.sym} 1600 -90 0 0 {name=l75 lab=sense_tap[14:0]}
C {nmos_lvt.sym} 1580 -40 0 0 {name=Nsense_main[14:0] nfin=2}
C {nmos_lvt.sym} 1700 -40 0 0 {name=Nsense_post[14:0] nfin=2}
T {transmission gates, 2 fins each: the post node swings to 0.45 V at ss, where an nmos alone turns off} 1560 160 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1580 100 0 0 {name=Nsense_main_p[14:0] nfin=2}
C {pmos_lvt.sym} 1700 100 0 0 {name=Nsense_post_p[14:0] nfin=2}
C {lab_pin.sym} 1600 70 0 1 {name=l104 lab=sense_tap[14:0]}
C {lab_pin.sym} 1720 70 0 1 {name=l105 lab=sense_tap[14:0]}
C {lab_pin.sym} 1600 130 0 1 {name=l106 lab=main}
C {lab_pin.sym} 1720 130 0 1 {name=l107 lab=post}
C {lab_pin.sym} 1560 100 0 0 {name=l108 lab=pe14,pe13,pe12,pe11,pe10,pe9,pe8,pe7,pe6,pe5,pe4,pe3,pe2,pe1,pe0}
C {lab_pin.sym} 1680 100 0 0 {name=l109 lab=enable_bar[14:0]}
C {lab_pin.sym} 1600 100 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1720 100 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1560 -40 0 0 {name=l76 lab=enable_bar[14:0]}
C {lab_pin.sym} 1680 -40 0 0 {name=l77 lab=pe14,pe13,pe12,pe11,pe10,pe9,pe8,pe7,pe6,pe5,pe4,pe3,pe2,pe1,pe0}
C {lab_pin.sym} 1600 -10 0 1 {name=l78 lab=main}
C {lab_pin.sym} 1720 -10 0 1 {name=l79 lab=post}
C {lab_pin.sym} 1600 -40 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1720 -40 0 1 {name=l81 lab=vss}
C {pmos_lvt.sym} 1900 -60 0 0 {name=Nenable_inv_p[14:0] nfin=1}
C {nmos_lvt.sym} 1900 30 0 0 {name=Nenable_inv_n[14:0] nfin=1}
T {1 fin, enable complement for the main-side switch} 1940 -20 0 0 0.2 0.2 {}
N 1880 -60 1860 -60 {lab=pe14,pe13,pe12,pe11,pe10,pe9,pe8,pe7,pe6,pe5,pe4,pe3,pe2,pe1,pe0}
N 1860 -60 1860 30 {lab=pe14,pe13,pe12,pe11,pe10,pe9,pe8,pe7,pe6,pe5,pe4,pe3,pe2,pe1,pe0}
N 1860 30 1880 30 {lab=pe14,pe13,pe12,pe11,pe10,pe9,pe8,pe7,pe6,pe5,pe4,pe3,pe2,pe1,pe0}
C {lab_pin.sym} 1860 -60 0 0 {name=l82 lab=pe14,pe13,pe12,pe11,pe10,pe9,pe8,pe7,pe6,pe5,pe4,pe3,pe2,pe1,pe0}
N 1920 -30 1920 0 {lab=enable_bar[14:0]}
C {lab_pin.sym} 1920 -30 0 1 {name=l83 lab=enable_bar[14:0]}
C {lab_pin.sym} 1920 -90 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 1920 -60 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1920 60 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1920 30 0 1 {name=l87 lab=vss}
C {pmos_lvt.sym} 1700 -460 0 0 {name=Nota_tail nfin=2}
T {2 fins from vb_drv} 1740 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 -460 0 0 {name=l48 lab=vb_drv}
C {lab_pin.sym} 1720 -490 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1720 -460 0 1 {name=l50 lab=vdd}
C {pmos_lvt.sym} 1660 -340 0 0 {name=Nota_replica nfin=2}
C {pmos_lvt.sym} 1780 -340 0 1 {name=Nota_sense nfin=2}
T {2-fin pmos pair, inputs at 0.16 to 0.36 V; small fins keep its source high above ota_out at ss} 1820 -360 0 0 0.2 0.2 {}
N 1720 -430 1720 -400 {lab=ota_tail}
N 1680 -400 1720 -400 {lab=ota_tail}
N 1720 -400 1760 -400 {lab=ota_tail}
N 1680 -400 1680 -370 {lab=ota_tail}
N 1760 -400 1760 -370 {lab=ota_tail}
C {lab_pin.sym} 1640 -340 0 0 {name=l51 lab=replica}
C {lab_pin.sym} 1800 -340 0 1 {name=l52 lab=sense}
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
C {capa.sym} 2000 -460 0 0 {name=Ccomp value="\{1p*cscale\}"}
T {dominant pole: 78 deg margin at tt, 74 at ff} 2030 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -490 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2000 -430 0 0 {name=l62 lab=ota_out}
C {pmos_lvt.sym} 2200 -460 0 0 {name=Ngate_drive nfin=16}
C {nmos_lvt.sym} 2200 -340 0 0 {name=Ngate_diode nfin=8}
T {4:16 pmos mirror into an 8-fin diode, 60 to 100 uA: unit_gate stays low-ohmic against gate kicks and its pole sits near 400 MHz} 2240 -560 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2080 -300 0 0 {name=Ngate_sink nfin=8}
T {8 fins: near the density of the amplifier's diode, so ota_out stays within 40 mV of the diode voltage and the pair saturated at every corner} 1920 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 -300 0 0 {name=l88 lab=ota_out}
C {lab_pin.sym} 2100 -270 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2100 -300 0 1 {name=l90 lab=vss}
C {pmos_lvt.sym} 2080 -460 0 0 {name=Ngate_pdiode nfin=4}
C {lab_pin.sym} 2100 -490 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2100 -460 0 1 {name=l92 lab=vdd}
N 2100 -430 2100 -380 {lab=gate_mirror}
N 2100 -380 2100 -330 {lab=gate_mirror}
N 2060 -460 2040 -460 {lab=gate_mirror}
N 2040 -460 2040 -380 {lab=gate_mirror}
N 2040 -380 2100 -380 {lab=gate_mirror}
C {lab_pin.sym} 2040 -380 0 0 {name=l93 lab=gate_mirror}
C {nmos_lvt.sym} 2300 -160 0 0 {name=Nstart_top nfin=1}
C {nmos_lvt.sym} 2300 -80 0 0 {name=Nstart_bot nfin=1}
T {start-up: with the units off the replica drain rises to vdd, where the pmos pair has no headroom; this stack pulls the gate mirror on until the drain falls below 0.36 V, where it is off} 2340 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 -190 0 1 {name=l94 lab=gate_mirror}
N 2320 -130 2320 -120 {lab=start_mid}
N 2320 -120 2320 -110 {lab=start_mid}
C {lab_pin.sym} 2320 -120 0 1 {name=l95 lab=start_mid}
N 2280 -160 2260 -160 {lab=replica}
N 2260 -160 2260 -80 {lab=replica}
N 2260 -80 2280 -80 {lab=replica}
C {lab_pin.sym} 2260 -160 0 0 {name=l96 lab=replica}
C {lab_pin.sym} 2320 -50 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 2320 -160 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 2320 -80 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2180 -460 0 0 {name=l63 lab=gate_mirror}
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
