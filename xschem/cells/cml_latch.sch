v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {750 ohm, 0.48 mA gives a 0.36 V swing at tt} 200 -230 0 0 0.2 0.2 {}
T {48 fins, steers on 0.3 V, tail keeps 0.13 V at ss} 60 80 0 0 0.2 0.2 {}
T {48 fins, loop gain 1.9 at ss} 480 80 0 0 0.2 0.2 {}
T {48 fins, 70 to 80 mV across the switch} 420 190 0 0 0.2 0.2 {}
T {64 fins, 0.48 mA at tt on the regulated vb,
and 0.52 mA on 80 mV at ss with R -15 %} 440 250 0 0 0.2 0.2 {}
C {ipin.sym} 80 0 0 0 {name=p1 lab=dp}
C {ipin.sym} 320 0 0 1 {name=p2 lab=dn}
C {ipin.sym} 160 150 0 0 {name=p3 lab=ck}
C {ipin.sym} 640 150 0 1 {name=p4 lab=ckb}
C {ipin.sym} 360 270 0 0 {name=p5 lab=vb}
C {opin.sym} 800 -80 0 0 {name=p6 lab=qp}
C {opin.sym} 800 -120 0 0 {name=p7 lab=qn}
C {iopin.sym} 60 -240 0 1 {name=p8 lab=vdd}
C {iopin.sym} 60 300 0 1 {name=p9 lab=vss}
N 60 -240 800 -240 {lab=vdd}
N 60 300 800 300 {lab=vss}
C {res.sym} 120 -180 0 0 {name=R1 value="\{750*rscale\}"}
C {res.sym} 680 -180 0 0 {name=R2 value="\{750*rscale\}"}
N 120 -240 120 -210 {lab=vdd}
N 680 -240 680 -210 {lab=vdd}
N 120 -150 120 -30 {lab=qn}
N 120 -120 520 -120 {lab=qn}
N 520 -120 520 -30 {lab=qn}
N 520 -120 800 -120 {lab=qn}
N 680 -150 680 -30 {lab=qp}
N 280 -80 680 -80 {lab=qp}
N 280 -80 280 -30 {lab=qp}
N 680 -80 800 -80 {lab=qp}
C {nmos_lvt.sym} 100 0 0 0 {name=Nin_p nfin=48}
C {lab_pin.sym} 120 0 0 1 {name=l1 lab=vss}
C {nmos_lvt.sym} 300 0 0 1 {name=Nin_n nfin=48}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=vss}
N 120 30 120 60 {lab=track}
N 280 30 280 60 {lab=track}
N 120 60 200 60 {lab=track}
N 200 60 280 60 {lab=track}
N 200 60 200 120 {lab=track}
C {nmos_lvt.sym} 540 0 0 1 {name=Nhold_p nfin=48}
C {lab_pin.sym} 520 0 0 0 {name=l3 lab=vss}
C {nmos_lvt.sym} 660 0 0 0 {name=Nhold_n nfin=48}
C {lab_pin.sym} 680 0 0 1 {name=l4 lab=vss}
N 560 0 680 -60 {lab=qp}
N 640 0 520 -60 {lab=qn}
N 520 30 520 60 {lab=hold}
N 680 30 680 60 {lab=hold}
N 520 60 600 60 {lab=hold}
N 600 60 680 60 {lab=hold}
N 600 60 600 120 {lab=hold}
C {nmos_lvt.sym} 180 150 0 0 {name=Nck_track nfin=48}
C {lab_pin.sym} 200 150 0 1 {name=l5 lab=vss}
C {nmos_lvt.sym} 620 150 0 1 {name=Nck_hold nfin=48}
C {lab_pin.sym} 600 150 0 0 {name=l6 lab=vss}
N 200 180 200 210 {lab=tail}
N 600 180 600 210 {lab=tail}
N 200 210 400 210 {lab=tail}
N 400 210 600 210 {lab=tail}
N 400 210 400 240 {lab=tail}
C {nmos_lvt.sym} 380 270 0 0 {name=Ntail nfin=64}
C {lab_pin.sym} 400 270 0 1 {name=l7 lab=vss}
C {lab_wire.sym} 180 60 0 0 {name=l8 lab=track}
C {lab_wire.sym} 660 60 0 0 {name=l9 lab=hold}
C {lab_wire.sym} 380 210 0 0 {name=l10 lab=tail}
