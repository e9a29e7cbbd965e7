v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=dp}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=dn}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=vb}
C {opin.sym} -300 -280 0 0 {name=p4 lab=qp}
C {opin.sym} -300 -240 0 0 {name=p5 lab=qn}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=vss}
C {res.sym} 300 -400 0 0 {name=Rshift value="\{10*rscale\}"}
T {22 mV below vdd at 2.2 mA: the driver pair's gate high, so its tail keeps 0.16 V at ss} 340 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -430 0 0 {name=l1 lab=vdd}
N 300 -370 300 -350 {lab=top}
N 300 -350 300 -330 {lab=top}
N 200 -330 300 -330 {lab=top}
N 300 -330 400 -330 {lab=top}
C {lab_pin.sym} 300 -350 0 1 {name=l2 lab=top}
C {res.sym} 200 -300 0 0 {name=R1 value="\{160*rscale\}"}
C {res.sym} 400 -300 0 0 {name=R2 value="\{160*rscale\}"}
T {160 ohm: 0.32 to 0.36 V steers the driver pair fast enough that the first bit of a run settles at ss} 440 -320 0 0 0.2 0.2 {}
N 200 -270 200 -240 {lab=qn}
N 200 -240 200 -210 {lab=qn}
N 400 -270 400 -240 {lab=qp}
N 400 -240 400 -210 {lab=qp}
C {lab_pin.sym} 200 -240 0 0 {name=l3 lab=qn}
C {lab_pin.sym} 400 -240 0 1 {name=l4 lab=qp}
C {nmos_lvt.sym} 180 -180 0 0 {name=Nin_p nfin=144}
C {nmos_lvt.sym} 420 -180 0 1 {name=Nin_n nfin=144}
T {144 fins, full steering on the 0.3 V mux swing} 440 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 -180 0 0 {name=l5 lab=dp}
C {lab_pin.sym} 440 -180 0 1 {name=l6 lab=dn}
C {lab_pin.sym} 200 -180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 400 -180 0 0 {name=l8 lab=vss}
N 200 -150 200 -120 {lab=tail}
N 200 -120 300 -120 {lab=tail}
N 300 -120 400 -120 {lab=tail}
N 400 -120 400 -150 {lab=tail}
C {lab_pin.sym} 200 -120 0 0 {name=l9 lab=tail}
N 300 -120 300 -70 {lab=tail}
C {nmos_lvt.sym} 280 -40 0 0 {name=Ntail nfin=296}
T {296 fins on vb_cml: 2.2 mA at tt, 1.8 mA at ss, 2.7 mA at ff.
288 left the first bit of a run 0.27 dB low at ss} 320 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -40 0 0 {name=l10 lab=vb}
C {lab_pin.sym} 300 -10 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 300 -40 0 1 {name=l12 lab=vss}
