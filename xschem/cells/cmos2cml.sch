v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {6/4 fins,
complement of d} 130 110 0 0 0.2 0.2 {}
T {6/4 fins, each pair gate
driven by one inverter} 290 110 0 0 0.2 0.2 {}
T {900 ohm, 0.43 mA gives 0.39 V at tt and 0.29 V at ss with R -15 %,
enough for the first latch to steer fully} 620 -170 0 0 0.2 0.2 {}
T {16 fins, gates swing rail to rail;
24 fins lost the 105 ps capture at ss} 660 30 0 0 0.2 0.2 {}
T {80 fins, 0.43 mA at tt, scaled with the latch tails} 560 140 0 0 0.2 0.2 {}
C {ipin.sym} 40 0 0 0 {name=p1 lab=d}
C {ipin.sym} 480 150 0 0 {name=p2 lab=vb}
C {opin.sym} 760 -40 0 0 {name=p3 lab=qp}
C {opin.sym} 760 -80 0 0 {name=p4 lab=qn}
C {iopin.sym} 20 -200 0 1 {name=p5 lab=vdd}
C {iopin.sym} 20 200 0 1 {name=p6 lab=vss}
N 20 -200 760 -200 {lab=vdd}
N 20 200 760 200 {lab=vss}
C {pmos_lvt.sym} 100 -60 0 0 {name=Ninv1_p nfin=6}
C {lab_pin.sym} 120 -60 0 1 {name=l1 lab=vdd}
C {nmos_lvt.sym} 100 60 0 0 {name=Ninv1_n nfin=4}
C {lab_pin.sym} 120 60 0 1 {name=l2 lab=vss}
N 40 0 80 0 {lab=d}
N 80 -60 80 0 {lab=d}
N 80 0 80 60 {lab=d}
N 120 -200 120 -90 {lab=vdd}
N 120 -30 120 0 {lab=db}
N 120 0 120 30 {lab=db}
N 120 90 120 200 {lab=vss}
N 120 0 240 0 {lab=db}
C {lab_wire.sym} 220 0 0 0 {name=l3 lab=db}
C {pmos_lvt.sym} 260 -60 0 0 {name=Ninv2_p nfin=6}
C {lab_pin.sym} 280 -60 0 1 {name=l4 lab=vdd}
C {nmos_lvt.sym} 260 60 0 0 {name=Ninv2_n nfin=4}
C {lab_pin.sym} 280 60 0 1 {name=l5 lab=vss}
N 240 -60 240 0 {lab=db}
N 240 0 240 60 {lab=db}
N 280 -200 280 -90 {lab=vdd}
N 280 -30 280 0 {lab=dd}
N 280 0 280 30 {lab=dd}
N 280 90 280 200 {lab=vss}
N 280 0 400 0 {lab=dd}
C {lab_wire.sym} 380 0 0 0 {name=l6 lab=dd}
C {res.sym} 440 -130 0 0 {name=R1 value="\{900*rscale\}"}
C {res.sym} 600 -130 0 0 {name=R2 value="\{900*rscale\}"}
N 440 -200 440 -160 {lab=vdd}
N 600 -200 600 -160 {lab=vdd}
N 440 -100 440 -30 {lab=qn}
N 440 -80 760 -80 {lab=qn}
N 600 -100 600 -30 {lab=qp}
N 600 -40 760 -40 {lab=qp}
C {nmos_lvt.sym} 420 0 0 0 {name=Nin_p nfin=16}
C {lab_pin.sym} 440 0 0 1 {name=l7 lab=vss}
C {nmos_lvt.sym} 620 0 0 1 {name=Nin_n nfin=16}
C {lab_pin.sym} 600 0 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 640 0 0 1 {name=l9 lab=db}
N 440 30 440 60 {lab=tail}
N 600 30 600 60 {lab=tail}
N 440 60 520 60 {lab=tail}
N 520 60 600 60 {lab=tail}
N 520 60 520 120 {lab=tail}
C {lab_wire.sym} 500 60 0 0 {name=l10 lab=tail}
C {nmos_lvt.sym} 500 150 0 0 {name=Ntail nfin=80}
C {lab_pin.sym} 520 150 0 1 {name=l11 lab=vss}
N 520 180 520 200 {lab=vss}
