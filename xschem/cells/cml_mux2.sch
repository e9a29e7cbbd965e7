v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {750 ohm, 0.48 mA gives a 0.36 V swing at tt} 200 -230 0 0 0.2 0.2 {}
T {48 fins each, as the latch's input pair} 300 80 0 0 0.2 0.2 {}
T {48 fins, 70 to 80 mV across the switch} 460 190 0 0 0.2 0.2 {}
T {64 fins, the latch's tail on the same vb} 480 250 0 0 0.2 0.2 {}
C {ipin.sym} 80 0 0 0 {name=p1 lab=ap}
C {ipin.sym} 320 0 0 1 {name=p2 lab=an}
C {ipin.sym} 560 0 0 0 {name=p3 lab=bp}
C {ipin.sym} 800 0 0 1 {name=p4 lab=bn}
C {ipin.sym} 160 150 0 0 {name=p5 lab=ck}
C {ipin.sym} 720 150 0 1 {name=p6 lab=ckb}
C {ipin.sym} 400 270 0 0 {name=p7 lab=vb}
C {opin.sym} 880 -80 0 0 {name=p8 lab=yp}
C {opin.sym} 880 -120 0 0 {name=p9 lab=yn}
C {iopin.sym} 60 -240 0 1 {name=p10 lab=vdd}
C {iopin.sym} 60 300 0 1 {name=p11 lab=vss}
N 60 -240 880 -240 {lab=vdd}
N 60 300 880 300 {lab=vss}
C {res.sym} 120 -180 0 0 {name=R1 value="\{750*rscale\}"}
C {res.sym} 760 -180 0 0 {name=R2 value="\{750*rscale\}"}
N 120 -240 120 -210 {lab=vdd}
N 760 -240 760 -210 {lab=vdd}
N 120 -150 120 -30 {lab=yn}
N 120 -120 600 -120 {lab=yn}
N 600 -120 600 -30 {lab=yn}
N 600 -120 880 -120 {lab=yn}
N 760 -150 760 -30 {lab=yp}
N 280 -80 760 -80 {lab=yp}
N 280 -80 280 -30 {lab=yp}
N 760 -80 880 -80 {lab=yp}
C {nmos_lvt.sym} 100 0 0 0 {name=Na_p nfin=48}
C {lab_pin.sym} 120 0 0 1 {name=l1 lab=vss}
C {nmos_lvt.sym} 300 0 0 1 {name=Na_n nfin=48}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=vss}
N 120 30 120 60 {lab=sel_a}
N 280 30 280 60 {lab=sel_a}
N 120 60 200 60 {lab=sel_a}
N 200 60 280 60 {lab=sel_a}
N 200 60 200 120 {lab=sel_a}
C {lab_wire.sym} 180 60 0 0 {name=l3 lab=sel_a}
C {nmos_lvt.sym} 580 0 0 0 {name=Nb_p nfin=48}
C {lab_pin.sym} 600 0 0 1 {name=l4 lab=vss}
C {nmos_lvt.sym} 780 0 0 1 {name=Nb_n nfin=48}
C {lab_pin.sym} 760 0 0 0 {name=l5 lab=vss}
N 600 30 600 60 {lab=sel_b}
N 760 30 760 60 {lab=sel_b}
N 600 60 680 60 {lab=sel_b}
N 680 60 760 60 {lab=sel_b}
N 680 60 680 120 {lab=sel_b}
C {lab_wire.sym} 740 60 0 0 {name=l6 lab=sel_b}
C {nmos_lvt.sym} 180 150 0 0 {name=Nck_a nfin=48}
C {lab_pin.sym} 200 150 0 1 {name=l7 lab=vss}
C {nmos_lvt.sym} 700 150 0 1 {name=Nck_b nfin=48}
C {lab_pin.sym} 680 150 0 0 {name=l8 lab=vss}
N 200 180 200 210 {lab=tail}
N 680 180 680 210 {lab=tail}
N 200 210 440 210 {lab=tail}
N 440 210 680 210 {lab=tail}
N 440 210 440 240 {lab=tail}
C {lab_wire.sym} 420 210 0 0 {name=l9 lab=tail}
C {nmos_lvt.sym} 420 270 0 0 {name=Ntail nfin=64}
C {lab_pin.sym} 440 270 0 1 {name=l10 lab=vss}
