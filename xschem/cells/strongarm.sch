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
T {4 fins a unit: 15 units reach 29 mV at ss (1.93 mV a step) against 24.7 mV of offset
at the worst of ten seeds, where 3 fins reach 25.5 mV. The line at vss inverts the channel
while dn falls from vdd to about 0.4 V, so the charge hardly follows vt; at vdd only overlap is left} 1460 -110 0 0 0.2 0.2 {}
T {matched to the positive units} 140 -110 0 0 0.2 0.2 {}
T {1 fin, matched buffers keep the latch's state off op and on} 2180 -470 0 0 0.2 0.2 {}
T {2 fins, nor sr latch holds the decision while op and on precharge} 2560 -470 0 0 0.2 0.2 {}
T {3 fins, cmp_out into the logic's 5 fF: 86 ps at 3 mV, tt, against 124 ps with 1 fin} 3200 -170 0 0 0.2 0.2 {}
C {ipin.sym} -340 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -340 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} -340 -320 0 0 {name=p3 lab=clk}
C {ipin.sym} -340 -280 0 0 {name=p4 lab=pos_b[1..15]}
C {ipin.sym} -340 -240 0 0 {name=p5 lab=neg_b[1..15]}
C {opin.sym} 3240 -210 0 0 {name=p6 lab=out}
C {iopin.sym} -340 -200 0 1 {name=p7 lab=vdd}
C {iopin.sym} -340 -160 0 1 {name=p8 lab=vss}
N 760 -400 1240 -400 {lab=vdd}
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
N 920 -150 700 -150 {lab=dp}
C {lab_wire.sym} 900 -150 0 0 {name=l12 lab=dp}
N 1080 -150 1300 -150 {lab=dn}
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
N 920 60 1000 60 {lab=tail}
N 1000 60 1080 60 {lab=tail}
C {lab_wire.sym} 980 60 0 0 {name=l24 lab=tail}
N 1000 60 1000 90 {lab=tail}
C {nmos_lvt.sym} 980 120 0 0 {name=Ntail nfin=16}
C {lab_pin.sym} 1000 120 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 960 120 0 0 {name=l26 lab=clk}
N 1000 150 1000 190 {lab=vss}
C {lab_pin.sym} 1000 190 0 1 {name=l27 lab=vss}
C {nmos_lvt.sym} 1400 -60 0 0 {name=Ntrim_pos[15:1] nfin=4}
N 1300 -150 1340 -150 {lab=dn}
N 1340 -150 1340 -60 {lab=dn}
N 1340 -60 1380 -60 {lab=dn}
C {lab_pin.sym} 1420 -90 0 1 {name=l28 lab=pos_b[15..1]}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 lab=pos_b[15..1]}
C {lab_pin.sym} 1420 -60 0 1 {name=l30 lab=vss}
C {nmos_lvt.sym} 600 -60 0 1 {name=Ntrim_neg[15:1] nfin=4}
N 700 -150 660 -150 {lab=dp}
N 660 -150 660 -60 {lab=dp}
N 660 -60 620 -60 {lab=dp}
C {lab_pin.sym} 580 -90 0 0 {name=l31 lab=neg_b[15..1]}
C {lab_pin.sym} 580 -30 0 0 {name=l32 lab=neg_b[15..1]}
C {lab_pin.sym} 580 -60 0 0 {name=l33 lab=vss}
N 2200 -400 3160 -400 {lab=vdd}
C {lab_pin.sym} 2200 -400 0 0 {name=l34 lab=vdd}
N 2200 -60 3160 -60 {lab=vss}
C {lab_pin.sym} 2200 -60 0 0 {name=l35 lab=vss}
C {pmos_lvt.sym} 2240 -330 0 0 {name=Nbuf_op_p nfin=1}
C {lab_pin.sym} 2260 -330 0 1 {name=l36 lab=vdd}
C {nmos_lvt.sym} 2240 -150 0 0 {name=Nbuf_op_n nfin=1}
C {lab_pin.sym} 2260 -150 0 1 {name=l37 lab=vss}
N 2260 -400 2260 -360 {lab=vdd}
N 2260 -120 2260 -60 {lab=vss}
N 2220 -330 2220 -240 {lab=op}
N 2220 -240 2220 -150 {lab=op}
N 2180 -240 2220 -240 {lab=op}
C {lab_pin.sym} 2180 -240 0 0 {name=l38 lab=op}
N 2260 -300 2260 -240 {lab=op_b}
N 2260 -240 2260 -180 {lab=op_b}
N 2260 -240 2300 -240 {lab=op_b}
C {lab_pin.sym} 2300 -240 0 1 {name=l39 lab=op_b}
C {pmos_lvt.sym} 2400 -330 0 0 {name=Nbuf_on_p nfin=1}
C {lab_pin.sym} 2420 -330 0 1 {name=l40 lab=vdd}
C {nmos_lvt.sym} 2400 -150 0 0 {name=Nbuf_on_n nfin=1}
C {lab_pin.sym} 2420 -150 0 1 {name=l41 lab=vss}
N 2420 -400 2420 -360 {lab=vdd}
N 2420 -120 2420 -60 {lab=vss}
N 2380 -330 2380 -240 {lab=on}
N 2380 -240 2380 -150 {lab=on}
N 2340 -240 2380 -240 {lab=on}
C {lab_pin.sym} 2340 -240 0 0 {name=l42 lab=on}
N 2420 -300 2420 -240 {lab=on_b}
N 2420 -240 2420 -180 {lab=on_b}
N 2420 -240 2460 -240 {lab=on_b}
C {lab_pin.sym} 2460 -240 0 1 {name=l43 lab=on_b}
C {pmos_lvt.sym} 2580 -330 0 0 {name=Nnor_q_pa nfin=2}
C {lab_pin.sym} 2560 -330 0 0 {name=l44 lab=op_b}
C {lab_pin.sym} 2600 -330 0 1 {name=l45 lab=vdd}
C {pmos_lvt.sym} 2580 -250 0 0 {name=Nnor_q_pb nfin=2}
C {lab_pin.sym} 2560 -250 0 0 {name=l46 lab=qb}
C {lab_pin.sym} 2600 -250 0 1 {name=l47 lab=vdd}
N 2600 -400 2600 -360 {lab=vdd}
N 2600 -300 2600 -280 {lab=nor_q_x}
C {lab_wire.sym} 2600 -290 0 1 {name=l48 lab=nor_q_x}
C {nmos_lvt.sym} 2580 -150 0 0 {name=Nnor_q_na nfin=2}
C {lab_pin.sym} 2560 -150 0 0 {name=l49 lab=op_b}
C {lab_pin.sym} 2600 -150 0 1 {name=l50 lab=vss}
C {nmos_lvt.sym} 2700 -150 0 0 {name=Nnor_q_nb nfin=2}
C {lab_pin.sym} 2680 -150 0 0 {name=l51 lab=qb}
C {lab_pin.sym} 2720 -150 0 1 {name=l52 lab=vss}
N 2600 -220 2600 -200 {lab=q}
N 2600 -200 2600 -180 {lab=q}
N 2600 -200 2720 -200 {lab=q}
N 2720 -200 2720 -180 {lab=q}
C {lab_wire.sym} 2660 -200 0 0 {name=l53 lab=q}
N 2600 -120 2600 -60 {lab=vss}
N 2720 -120 2720 -60 {lab=vss}
C {pmos_lvt.sym} 2860 -330 0 0 {name=Nnor_qb_pa nfin=2}
C {lab_pin.sym} 2840 -330 0 0 {name=l54 lab=on_b}
C {lab_pin.sym} 2880 -330 0 1 {name=l55 lab=vdd}
C {pmos_lvt.sym} 2860 -250 0 0 {name=Nnor_qb_pb nfin=2}
C {lab_pin.sym} 2840 -250 0 0 {name=l56 lab=q}
C {lab_pin.sym} 2880 -250 0 1 {name=l57 lab=vdd}
N 2880 -400 2880 -360 {lab=vdd}
N 2880 -300 2880 -280 {lab=nor_qb_x}
C {lab_wire.sym} 2880 -290 0 1 {name=l58 lab=nor_qb_x}
C {nmos_lvt.sym} 2860 -150 0 0 {name=Nnor_qb_na nfin=2}
C {lab_pin.sym} 2840 -150 0 0 {name=l59 lab=on_b}
C {lab_pin.sym} 2880 -150 0 1 {name=l60 lab=vss}
C {nmos_lvt.sym} 2980 -150 0 0 {name=Nnor_qb_nb nfin=2}
C {lab_pin.sym} 2960 -150 0 0 {name=l61 lab=q}
C {lab_pin.sym} 3000 -150 0 1 {name=l62 lab=vss}
N 2880 -220 2880 -200 {lab=qb}
N 2880 -200 2880 -180 {lab=qb}
N 2880 -200 3000 -200 {lab=qb}
N 3000 -200 3000 -180 {lab=qb}
C {lab_wire.sym} 2940 -200 0 0 {name=l63 lab=qb}
N 2880 -120 2880 -60 {lab=vss}
N 3000 -120 3000 -60 {lab=vss}
C {pmos_lvt.sym} 3140 -270 0 0 {name=Nout_p nfin=3}
C {lab_pin.sym} 3160 -270 0 1 {name=l64 lab=vdd}
C {nmos_lvt.sym} 3140 -150 0 0 {name=Nout_n nfin=3}
C {lab_pin.sym} 3160 -150 0 1 {name=l65 lab=vss}
N 3080 -210 3120 -210 {lab=q}
C {lab_pin.sym} 3080 -210 0 0 {name=l66 lab=q}
N 3120 -270 3120 -210 {lab=q}
N 3120 -210 3120 -150 {lab=q}
N 3160 -400 3160 -300 {lab=vdd}
N 3160 -240 3160 -210 {lab=out}
N 3160 -210 3160 -180 {lab=out}
N 3160 -210 3240 -210 {lab=out}
N 3160 -120 3160 -60 {lab=vss}
