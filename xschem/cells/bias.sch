v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {reference and DAC bias} 40 -520 0 0 0.3 0.3 {}
T {driver unit reference} 420 -520 0 0 0.3 0.3 {}
T {replica half latch, 1/4 scale} 800 -520 0 0 0.3 0.3 {}
T {CML swing loop} 1240 -520 0 0 0.3 0.3 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=iref}
C {opin.sym} -300 -360 0 0 {name=p2 lab=vb_cml}
C {opin.sym} -300 -320 0 0 {name=p3 lab=vb_drv}
C {opin.sym} -300 -280 0 0 {name=p4 lab=vb_dac}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vss}
C {nmos_lvt.sym} 100 -200 0 0 {name=Nref nfin=10}
T {10 fins, 5 uA a fin from 50 uA} 140 -170 0 0 0.2 0.2 {}
N 120 -230 120 -280 {lab=iref}
N 120 -280 60 -280 {lab=iref}
N 60 -280 60 -200 {lab=iref}
N 60 -200 80 -200 {lab=iref}
N 120 -280 240 -280 {lab=iref}
C {lab_pin.sym} 60 -280 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 120 -170 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 120 -200 0 1 {name=l3 lab=vss}
C {res.sym} 240 -250 0 0 {name=Rdac value="\{20k*rscale\}"}
C {capa.sym} 240 -150 0 0 {name=Cdac value="\{200f*cscale\}"}
T {filters DAC kickback} 270 -210 0 0 0.2 0.2 {}
N 240 -220 240 -200 {lab=vb_dac}
N 240 -200 240 -180 {lab=vb_dac}
C {lab_pin.sym} 240 -200 0 1 {name=l4 lab=vb_dac}
C {lab_pin.sym} 240 -120 0 1 {name=l5 lab=vss}
C {pmos_lvt.sym} 500 -420 0 0 {name=Nunit_ref_top nfin=12}
C {pmos_lvt.sym} 500 -340 0 0 {name=Nunit_ref_bot nfin=12}
T {stack of two 12-fin devices, 50 uA; the driver's 42-fin stack copies it at 10/3} 540 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -450 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 520 -420 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 520 -340 0 1 {name=l8 lab=vdd}
N 520 -390 520 -380 {lab=unit_ref_mid}
N 520 -380 520 -370 {lab=unit_ref_mid}
C {lab_pin.sym} 520 -380 0 1 {name=l9 lab=unit_ref_mid}
N 480 -420 460 -420 {lab=vb_drv}
N 460 -420 460 -340 {lab=vb_drv}
N 460 -340 480 -340 {lab=vb_drv}
N 460 -340 460 -280 {lab=vb_drv}
N 460 -280 520 -280 {lab=vb_drv}
N 520 -310 520 -280 {lab=vb_drv}
N 520 -280 520 -250 {lab=vb_drv}
N 520 -280 620 -280 {lab=vb_drv}
C {lab_pin.sym} 620 -280 0 1 {name=l10 lab=vb_drv}
C {capa.sym} 620 -330 0 0 {name=Cdrv value="\{200f*cscale\}"}
T {gate decoupling to vdd} 650 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -360 0 1 {name=l11 lab=vdd}
N 620 -300 620 -280 {lab=vb_drv}
C {nmos_lvt.sym} 500 -220 0 0 {name=Nunit_mirror_top nfin=20}
C {nmos_lvt.sym} 500 -140 0 0 {name=Nunit_mirror_bot nfin=20}
T {stack of two 20-fin devices copies iref; the stack halves the error from its drain voltage against Nref's} 540 -110 0 0 0.2 0.2 {}
N 520 -190 520 -180 {lab=unit_mirror_mid}
N 520 -180 520 -170 {lab=unit_mirror_mid}
C {lab_pin.sym} 520 -180 0 1 {name=l12 lab=unit_mirror_mid}
N 480 -220 460 -220 {lab=iref}
N 460 -220 460 -140 {lab=iref}
N 460 -140 480 -140 {lab=iref}
C {lab_pin.sym} 460 -220 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 520 -110 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 520 -220 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 520 -140 0 1 {name=l16 lab=vss}
C {res.sym} 900 -420 0 0 {name=Rreplica_top value="\{2k*rscale\}"}
C {res.sym} 900 -320 0 0 {name=Rreplica_bot value="\{1k*rscale\}"}
T {4 x 750 ohm, tapped at 2/3 for the amplifier's input range} 940 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -450 0 0 {name=l17 lab=vdd}
N 900 -390 900 -370 {lab=replica_tap}
N 900 -370 900 -350 {lab=replica_tap}
C {lab_pin.sym} 900 -370 0 0 {name=l18 lab=replica_tap}
N 900 -290 900 -270 {lab=replica_out}
N 900 -270 900 -250 {lab=replica_out}
C {lab_pin.sym} 900 -270 0 0 {name=l19 lab=replica_out}
C {nmos_lvt.sym} 880 -220 0 0 {name=Nreplica_in nfin=12}
C {nmos_lvt.sym} 880 -120 0 0 {name=Nreplica_clock nfin=12}
C {nmos_lvt.sym} 880 -20 0 0 {name=Nreplica_tail nfin=16}
T {12, 12 and 16 fins: a quarter of the latch's 48, 48 and 64; input and clock held on, so the tail sits at the latch's own Vds} 920 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 -220 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 860 -120 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 860 -20 0 0 {name=l22 lab=vb_cml}
C {lab_pin.sym} 900 -220 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 900 -120 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 900 -20 0 1 {name=l25 lab=vss}
N 900 -190 900 -170 {lab=replica_track}
N 900 -170 900 -150 {lab=replica_track}
C {lab_pin.sym} 900 -170 0 1 {name=l26 lab=replica_track}
N 900 -90 900 -70 {lab=replica_tail}
N 900 -70 900 -50 {lab=replica_tail}
C {lab_pin.sym} 900 -70 0 1 {name=l27 lab=replica_tail}
C {lab_pin.sym} 900 10 0 1 {name=l28 lab=vss}
C {res.sym} 1100 -420 0 0 {name=Rdivider_top value="\{31k*rscale\}"}
C {res.sym} 1100 -320 0 0 {name=Rdivider_bot value="\{60k*rscale\}"}
T {2/3 of 0.511 vdd below vdd: 0.34 V swing at ss} 1130 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -450 0 0 {name=l29 lab=vdd}
N 1100 -390 1100 -370 {lab=swing_ref}
N 1100 -370 1100 -350 {lab=swing_ref}
C {lab_pin.sym} 1100 -370 0 0 {name=l30 lab=swing_ref}
C {lab_pin.sym} 1100 -290 0 0 {name=l31 lab=vss}
C {pmos_lvt.sym} 1300 -420 0 0 {name=Nota_diode nfin=4}
C {pmos_lvt.sym} 1460 -420 0 1 {name=Nota_mirror nfin=4}
T {4 fins, mirror load} 1500 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -450 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1440 -450 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1320 -420 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1440 -420 0 0 {name=l35 lab=vdd}
N 1280 -420 1260 -420 {lab=ota_diode}
N 1260 -420 1260 -370 {lab=ota_diode}
N 1260 -370 1320 -370 {lab=ota_diode}
N 1320 -390 1320 -370 {lab=ota_diode}
N 1320 -370 1320 -350 {lab=ota_diode}
C {lab_pin.sym} 1260 -370 0 0 {name=l36 lab=ota_diode}
C {lab_pin.sym} 1480 -420 0 1 {name=l37 lab=ota_diode}
N 1440 -390 1440 -370 {lab=ota_out}
N 1440 -370 1440 -350 {lab=ota_out}
C {lab_pin.sym} 1440 -370 0 1 {name=l38 lab=ota_out}
C {nmos_lvt.sym} 1300 -320 0 0 {name=Nota_ref nfin=4}
C {nmos_lvt.sym} 1460 -320 0 1 {name=Nota_tap nfin=4}
T {4 fins, inputs at 0.44 to 0.5 V} 1500 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -320 0 0 {name=l39 lab=swing_ref}
C {lab_pin.sym} 1480 -320 0 1 {name=l40 lab=replica_tap}
C {lab_pin.sym} 1320 -320 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1440 -320 0 0 {name=l42 lab=vss}
N 1320 -290 1320 -260 {lab=ota_tail}
N 1320 -260 1380 -260 {lab=ota_tail}
N 1380 -260 1440 -260 {lab=ota_tail}
N 1440 -260 1440 -290 {lab=ota_tail}
C {lab_pin.sym} 1320 -260 0 0 {name=l43 lab=ota_tail}
N 1380 -260 1380 -230 {lab=ota_tail}
C {nmos_lvt.sym} 1360 -200 0 0 {name=Nota_tail nfin=2}
T {10 uA} 1400 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 -200 0 0 {name=l44 lab=iref}
C {lab_pin.sym} 1380 -170 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1380 -200 0 1 {name=l46 lab=vss}
C {capa.sym} 1580 -420 0 0 {name=Ccomp value="\{500f*cscale\}"}
T {dominant pole: 78 deg margin at ss, 62 at tt, 56 at ff; 800 fF slowed the ss start-up to 97 ns} 1610 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -450 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1580 -390 0 1 {name=l48 lab=ota_out}
C {pmos_lvt.sym} 1800 -420 0 0 {name=Ncml_drive nfin=48}
C {nmos_lvt.sym} 1800 -300 0 0 {name=Ncml_diode nfin=4}
T {48:4 fins, so the vb_cml pole stays above the crossover
with 64-fin tails (51 deg at ff with R and C +15 %)} 1840 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 -420 0 0 {name=l49 lab=ota_out}
C {lab_pin.sym} 1820 -450 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1820 -420 0 1 {name=l51 lab=vdd}
N 1820 -390 1820 -360 {lab=vb_cml}
N 1820 -360 1820 -330 {lab=vb_cml}
N 1780 -300 1760 -300 {lab=vb_cml}
N 1760 -300 1760 -360 {lab=vb_cml}
N 1760 -360 1820 -360 {lab=vb_cml}
N 1820 -360 1940 -360 {lab=vb_cml}
C {lab_pin.sym} 1940 -360 0 1 {name=l52 lab=vb_cml}
C {lab_pin.sym} 1820 -270 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1820 -300 0 1 {name=l54 lab=vss}
C {capa.sym} 1940 -300 0 0 {name=Ccml value="\{200f*cscale\}"}
T {decouples vb_cml} 1970 -290 0 0 0.2 0.2 {}
N 1940 -360 1940 -330 {lab=vb_cml}
C {lab_pin.sym} 1940 -270 0 1 {name=l55 lab=vss}
