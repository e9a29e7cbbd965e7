v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {10 kohm and 120 fF, then 2.5 kohm and 480 fF,
1.2 ns a section} 100 -310 0 0 0.2 0.2 {}
T {480 fF takes the comparator kickback at a quarter of the voltage} 440 -130 0 0 0.2 0.2 {}
T {matched to the p side} 100 275 0 0 0.2 0.2 {}
T {64 fins n and p, about 0.13 kohm
against the 12.5 kohm arms} 260 40 0 0 0.2 0.2 {}
T {1 fin, static control} 820 40 0 0 0.2 0.2 {}
C {ipin.sym} 40 -200 0 0 {name=p1 lab=ckp}
C {ipin.sym} 40 200 0 0 {name=p2 lab=ckn}
C {ipin.sym} 40 0 0 0 {name=p3 lab=cal_short}
C {opin.sym} 880 -200 0 0 {name=p4 lab=fp}
C {opin.sym} 880 200 0 0 {name=p5 lab=fn}
C {iopin.sym} 780 -160 0 0 {name=p6 lab=vdd}
C {iopin.sym} 780 160 0 0 {name=p7 lab=vss}
N 40 -200 110 -200 {lab=ckp}
C {res.sym} 140 -200 3 0 {name=R1p value="\{10k*rscale\}"}
N 170 -200 220 -200 {lab=midp}
N 220 -200 270 -200 {lab=midp}
C {lab_wire.sym} 260 -200 0 0 {name=l1 lab=midp}
C {capa.sym} 220 -170 0 0 {name=C1p value="\{120f*cscale\}"}
C {res.sym} 300 -200 3 0 {name=R2p value="\{2.5k*rscale\}"}
N 330 -200 420 -200 {lab=fp}
N 420 -200 570 -200 {lab=fp}
N 570 -200 880 -200 {lab=fp}
C {capa.sym} 420 -170 0 0 {name=C2p value="\{480f*cscale\}"}
N 220 -140 420 -140 {lab=vss}
C {lab_pin.sym} 220 -140 0 0 {name=l2 lab=vss}
N 40 200 110 200 {lab=ckn}
C {res.sym} 140 200 3 0 {name=R1n value="\{10k*rscale\}"}
N 170 200 220 200 {lab=midn}
N 220 200 270 200 {lab=midn}
C {lab_wire.sym} 260 200 0 0 {name=l3 lab=midn}
C {capa.sym} 220 230 0 0 {name=C1n value="\{120f*cscale\}"}
C {res.sym} 300 200 3 0 {name=R2n value="\{2.5k*rscale\}"}
N 330 200 420 200 {lab=fn}
N 420 200 570 200 {lab=fn}
N 570 200 880 200 {lab=fn}
C {capa.sym} 420 230 0 0 {name=C2n value="\{480f*cscale\}"}
N 220 260 420 260 {lab=vss}
C {lab_pin.sym} 220 260 0 0 {name=l4 lab=vss}
N 40 0 480 0 {lab=cal_short}
C {nmos_lvt.sym} 500 0 0 0 {name=Nshort_n nfin=64}
C {lab_pin.sym} 520 0 0 1 {name=l5 lab=vss}
C {pmos_lvt.sym} 640 0 0 1 {name=Nshort_p nfin=64}
C {lab_pin.sym} 620 0 0 0 {name=l6 lab=vdd}
N 520 -30 520 -60 {lab=fp}
N 620 -30 620 -60 {lab=fp}
N 520 -60 570 -60 {lab=fp}
N 570 -60 620 -60 {lab=fp}
N 570 -200 570 -60 {lab=fp}
N 520 30 520 60 {lab=fn}
N 620 30 620 60 {lab=fn}
N 520 60 570 60 {lab=fn}
N 570 60 620 60 {lab=fn}
N 570 200 570 60 {lab=fn}
N 660 0 760 0 {lab=cal_short_b}
C {lab_wire.sym} 740 0 0 0 {name=l7 lab=cal_short_b}
C {pmos_lvt.sym} 780 -60 0 1 {name=Ninv_p nfin=1}
C {lab_pin.sym} 760 -60 0 0 {name=l8 lab=vdd}
C {nmos_lvt.sym} 780 60 0 1 {name=Ninv_n nfin=1}
C {lab_pin.sym} 760 60 0 0 {name=l9 lab=vss}
N 760 -90 760 -160 {lab=vdd}
N 760 -160 780 -160 {lab=vdd}
N 760 -30 760 0 {lab=cal_short_b}
N 760 0 760 30 {lab=cal_short_b}
N 760 90 760 160 {lab=vss}
N 760 160 780 160 {lab=vss}
N 800 -60 800 0 {lab=cal_short}
N 800 0 800 60 {lab=cal_short}
N 800 0 840 0 {lab=cal_short}
C {lab_pin.sym} 840 0 0 1 {name=l10 lab=cal_short}
