v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=ck8_p}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=ck8_n}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=dcc0}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=dcc1}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=dcc2}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=dcc3}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=dcc4}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=dcc5}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=vb_dac}
C {opin.sym} -580 -20 0 0 {name=p10 lab=ck8}
C {opin.sym} -580 20 0 0 {name=p11 lab=ck8b}
C {iopin.sym} -580 80 0 0 {name=p12 lab=vdd}
C {iopin.sym} -580 120 0 0 {name=p13 lab=vss}
T {input inverters} -400 -480 0 0 0.3 0.3 {}
T {three 16/12-fin inverters a side, so the edge into the pair no longer follows the 10 to 25 ps source edge} -400 -450 0 0 0.2 0.2 {}
C {pmos_lvt.sym} -300 -300 0 0 {name=Nrx_p_p nfin=16}
C {nmos_lvt.sym} -300 -180 0 0 {name=Nrx_p_n nfin=12}
N -320 -300 -320 -240 {lab=ck8_p}
N -320 -240 -320 -180 {lab=ck8_p}
N -280 -270 -280 -240 {lab=sq_p1}
N -280 -240 -280 -210 {lab=sq_p1}
C {lab_pin.sym} -320 -240 0 0 {name=l350 lab=ck8_p}
C {lab_pin.sym} -280 -240 0 1 {name=l351 lab=sq_p1}
C {lab_pin.sym} -280 -330 0 1 {name=l352 lab=vdd}
C {lab_pin.sym} -280 -300 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} -280 -180 0 1 {name=l354 lab=vss}
C {lab_pin.sym} -280 -150 0 1 {name=l355 lab=vss}
C {pmos_lvt.sym} -180 -300 0 0 {name=Nrx_p2_p nfin=16}
C {nmos_lvt.sym} -180 -180 0 0 {name=Nrx_p2_n nfin=12}
N -200 -300 -200 -240 {lab=sq_p1}
N -200 -240 -200 -180 {lab=sq_p1}
N -160 -270 -160 -240 {lab=sq_p2}
N -160 -240 -160 -210 {lab=sq_p2}
C {lab_pin.sym} -200 -240 0 0 {name=l362 lab=sq_p1}
C {lab_pin.sym} -160 -240 0 1 {name=l363 lab=sq_p2}
C {lab_pin.sym} -160 -330 0 1 {name=l364 lab=vdd}
C {lab_pin.sym} -160 -300 0 1 {name=l365 lab=vdd}
C {lab_pin.sym} -160 -180 0 1 {name=l366 lab=vss}
C {lab_pin.sym} -160 -150 0 1 {name=l367 lab=vss}
C {pmos_lvt.sym} -60 -300 0 0 {name=Nrx_p3_p nfin=16}
C {nmos_lvt.sym} -60 -180 0 0 {name=Nrx_p3_n nfin=12}
N -80 -300 -80 -240 {lab=sq_p2}
N -80 -240 -80 -180 {lab=sq_p2}
N -40 -270 -40 -240 {lab=rx_n}
N -40 -240 -40 -210 {lab=rx_n}
C {lab_pin.sym} -80 -240 0 0 {name=l368 lab=sq_p2}
C {lab_pin.sym} -40 -240 0 1 {name=l369 lab=rx_n}
C {lab_pin.sym} -40 -330 0 1 {name=l370 lab=vdd}
C {lab_pin.sym} -40 -300 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} -40 -180 0 1 {name=l372 lab=vss}
C {lab_pin.sym} -40 -150 0 1 {name=l373 lab=vss}
C {pmos_lvt.sym} -300 -60 0 0 {name=Nrx_n_p nfin=16}
C {nmos_lvt.sym} -300 60 0 0 {name=Nrx_n_n nfin=12}
N -320 -60 -320 0 {lab=ck8_n}
N -320 0 -320 60 {lab=ck8_n}
N -280 -30 -280 0 {lab=sq_n1}
N -280 0 -280 30 {lab=sq_n1}
C {lab_pin.sym} -320 0 0 0 {name=l356 lab=ck8_n}
C {lab_pin.sym} -280 0 0 1 {name=l357 lab=sq_n1}
C {lab_pin.sym} -280 -90 0 1 {name=l358 lab=vdd}
C {lab_pin.sym} -280 -60 0 1 {name=l359 lab=vdd}
C {lab_pin.sym} -280 60 0 1 {name=l360 lab=vss}
C {lab_pin.sym} -280 90 0 1 {name=l361 lab=vss}
C {pmos_lvt.sym} -180 -60 0 0 {name=Nrx_n2_p nfin=16}
C {nmos_lvt.sym} -180 60 0 0 {name=Nrx_n2_n nfin=12}
N -200 -60 -200 0 {lab=sq_n1}
N -200 0 -200 60 {lab=sq_n1}
N -160 -30 -160 0 {lab=sq_n2}
N -160 0 -160 30 {lab=sq_n2}
C {lab_pin.sym} -200 0 0 0 {name=l374 lab=sq_n1}
C {lab_pin.sym} -160 0 0 1 {name=l375 lab=sq_n2}
C {lab_pin.sym} -160 -90 0 1 {name=l376 lab=vdd}
C {lab_pin.sym} -160 -60 0 1 {name=l377 lab=vdd}
C {lab_pin.sym} -160 60 0 1 {name=l378 lab=vss}
C {lab_pin.sym} -160 90 0 1 {name=l379 lab=vss}
C {pmos_lvt.sym} -60 -60 0 0 {name=Nrx_n3_p nfin=16}
C {nmos_lvt.sym} -60 60 0 0 {name=Nrx_n3_n nfin=12}
N -80 -60 -80 0 {lab=sq_n2}
N -80 0 -80 60 {lab=sq_n2}
N -40 -30 -40 0 {lab=rx_p}
N -40 0 -40 30 {lab=rx_p}
C {lab_pin.sym} -80 0 0 0 {name=l380 lab=sq_n2}
C {lab_pin.sym} -40 0 0 1 {name=l381 lab=rx_p}
C {lab_pin.sym} -40 -90 0 1 {name=l382 lab=vdd}
C {lab_pin.sym} -40 -60 0 1 {name=l383 lab=vdd}
C {lab_pin.sym} -40 60 0 1 {name=l384 lab=vss}
C {lab_pin.sym} -40 90 0 1 {name=l385 lab=vss}
T {receiver and edge shaper} 0 -480 0 0 0.3 0.3 {}
T {the DAC units pull on shape_n and shape_p, so the step is their current against the tail current into a fixed load capacitance} 0 -450 0 0 0.2 0.2 {}
C {res.sym} 100 -300 0 0 {name=Rshape_p value="\{250*rscale\}"}
C {res.sym} 300 -300 0 0 {name=Rshape_n value="\{250*rscale\}"}
T {250 ohm, 0.2 V swing, low enough that the steering devices stay near saturation at ss} 340 -340 0 0 0.2 0.2 {}
N 100 -330 300 -330 {lab=vdd}
C {lab_pin.sym} 100 -330 0 0 {name=l1 lab=vdd}
C {nmos_lvt.sym} 80 -180 0 0 {name=Nin_n nfin=128}
C {nmos_lvt.sym} 280 -180 0 0 {name=Nin_p nfin=128}
T {128 fins, fully switched, wide so that their mismatch moves tail1 little between the half periods} 340 -220 0 0 0.2 0.2 {}
N 100 -270 100 -240 {lab=shape_p}
N 100 -240 100 -210 {lab=shape_p}
N 300 -270 300 -240 {lab=shape_n}
N 300 -240 300 -210 {lab=shape_n}
N 20 -240 100 -240 {lab=shape_p}
N 300 -240 380 -240 {lab=shape_n}
C {lab_pin.sym} 20 -240 0 0 {name=l2 lab=shape_p}
C {lab_pin.sym} 380 -240 0 1 {name=l3 lab=shape_n}
C {lab_pin.sym} 60 -180 0 0 {name=l4 lab=rx_n}
C {lab_pin.sym} 260 -180 0 0 {name=l5 lab=rx_p}
C {lab_pin.sym} 100 -180 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 300 -180 0 1 {name=l7 lab=vss}
N 100 -150 100 -120 {lab=tail1}
N 100 -120 200 -120 {lab=tail1}
N 200 -120 300 -120 {lab=tail1}
N 300 -150 300 -120 {lab=tail1}
C {nmos_lvt.sym} 180 -90 0 0 {name=Ntail1 nfin=55}
T {55 fins, 270 uA from vb_dac} 60 -40 0 0 0.2 0.2 {}
N 300 -120 460 -120 {lab=tail1}
C {nmos_lvt.sym} 440 -90 0 0 {name=Ntail_unit[11:0] nfin=128}
T {twelve copies of a thermometer unit, 540 uA of k vdd / R, two thirds of the tail, so the LSB stays within 5 % from ss to ff} 300 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -90 0 0 {name=l340 lab=vb_unit}
C {lab_pin.sym} 460 -90 0 1 {name=l341 lab=vss}
N 460 -60 460 -40 {lab=tail_deg[11:0]}
C {lab_pin.sym} 460 -50 0 1 {name=l342 lab=tail_deg[11:0]}
C {res.sym} 460 -10 0 0 {name=Rtail_deg[11:0] value="\{3.125k*rscale\}"}
C {lab_pin.sym} 460 20 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 160 -90 0 0 {name=l8 lab=vb_dac}
C {lab_pin.sym} 200 -90 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 200 -60 0 1 {name=l10 lab=vss}
C {nmos_lvt.sym} -100 260 0 0 {name=Ncap_p nfin=820}
C {nmos_lvt.sym} 100 260 0 0 {name=Ncap_n nfin=820}
T {820-fin gate capacitors, with the limiter gates they set the shaping time constant and the LSB, and do not follow cscale} -140 320 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 260 0 0 {name=l11 lab=shape_p}
C {lab_pin.sym} 80 260 0 0 {name=l12 lab=shape_n}
N -80 230 -80 260 {lab=vss}
N -80 260 -80 290 {lab=vss}
C {lab_pin.sym} -80 290 0 1 {name=l13 lab=vss}
N 120 230 120 260 {lab=vss}
N 120 260 120 290 {lab=vss}
C {lab_pin.sym} 120 290 0 1 {name=l14 lab=vss}
T {limiters} 500 -480 0 0 0.3 0.3 {}
C {res.sym} 600 -300 0 0 {name=Rlim_p value="\{375*rscale\}"}
C {res.sym} 800 -300 0 0 {name=Rlim_n value="\{375*rscale\}"}
N 600 -330 800 -330 {lab=vdd}
C {lab_pin.sym} 600 -330 0 0 {name=l18 lab=vdd}
C {nmos_lvt.sym} 580 -180 0 0 {name=Nlim_n nfin=256}
C {nmos_lvt.sym} 780 -180 0 0 {name=Nlim_p nfin=256}
T {256 fins, 1.2 mA into 375 ohm, wide for a small offset against the shaped edge and fast for narrow pulses} 520 -420 0 0 0.2 0.2 {}
N 600 -270 600 -240 {lab=lim_p}
N 600 -240 600 -210 {lab=lim_p}
N 800 -270 800 -240 {lab=lim_n}
N 800 -240 800 -210 {lab=lim_n}
C {lab_pin.sym} 600 -240 0 0 {name=l19 lab=lim_p}
C {lab_pin.sym} 800 -240 0 1 {name=l20 lab=lim_n}
C {lab_pin.sym} 560 -180 0 0 {name=l21 lab=shape_n}
C {lab_pin.sym} 760 -180 0 0 {name=l22 lab=shape_p}
C {lab_pin.sym} 600 -180 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 800 -180 0 1 {name=l24 lab=vss}
N 600 -150 600 -120 {lab=tail2}
N 600 -120 700 -120 {lab=tail2}
N 700 -120 800 -120 {lab=tail2}
N 800 -150 800 -120 {lab=tail2}
C {nmos_lvt.sym} 680 -90 0 0 {name=Ntail2 nfin=240}
C {lab_pin.sym} 660 -90 0 0 {name=l25 lab=vb_dac}
C {lab_pin.sym} 700 -90 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 700 -60 0 1 {name=l27 lab=vss}
C {res.sym} 1000 -300 0 0 {name=Rlim2_p value="\{550*rscale\}"}
C {res.sym} 1200 -300 0 0 {name=Rlim2_n value="\{550*rscale\}"}
N 1000 -330 1200 -330 {lab=vdd}
C {lab_pin.sym} 1000 -330 0 0 {name=l28 lab=vdd}
C {nmos_lvt.sym} 980 -180 0 0 {name=Nlim2_n nfin=128}
C {nmos_lvt.sym} 1180 -180 0 0 {name=Nlim2_p nfin=128}
T {128 fins, 1.2 mA into 550 ohm, swing centred near the inverter threshold} 920 -420 0 0 0.2 0.2 {}
N 1000 -270 1000 -240 {lab=lim2_p}
N 1000 -240 1000 -210 {lab=lim2_p}
N 1200 -270 1200 -240 {lab=lim2_n}
N 1200 -240 1200 -210 {lab=lim2_n}
C {lab_pin.sym} 1000 -240 0 0 {name=l29 lab=lim2_p}
C {lab_pin.sym} 1200 -240 0 1 {name=l30 lab=lim2_n}
C {lab_pin.sym} 960 -180 0 0 {name=l31 lab=lim_n}
C {lab_pin.sym} 1160 -180 0 0 {name=l32 lab=lim_p}
C {lab_pin.sym} 1000 -180 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1200 -180 0 1 {name=l34 lab=vss}
N 1000 -150 1000 -120 {lab=tail3}
N 1000 -120 1100 -120 {lab=tail3}
N 1100 -120 1200 -120 {lab=tail3}
N 1200 -150 1200 -120 {lab=tail3}
C {nmos_lvt.sym} 1080 -90 0 0 {name=Ntail3 nfin=240}
C {lab_pin.sym} 1060 -90 0 0 {name=l35 lab=vb_dac}
C {lab_pin.sym} 1100 -90 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1100 -60 0 1 {name=l37 lab=vss}
T {cmos buffers, ck8 from lim2_n and ck8b from lim2_p} 1400 -480 0 0 0.3 0.3 {}
T {24/64, 20/28 and 64/84 fins into 60 fF of clock load, the first pair wide for a small offset against the limiter edge} 1400 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -240 0 0 {name=l38 lab=lim2_n}
N 1420 -240 1500 -240 {lab=lim2_n}
C {pmos_lvt.sym} 1520 -300 0 0 {name=Nbuf_ck8_0p nfin=64}
C {nmos_lvt.sym} 1520 -180 0 0 {name=Nbuf_ck8_0n nfin=24}
N 1500 -300 1500 -240 {lab=lim2_n}
N 1500 -240 1500 -180 {lab=lim2_n}
N 1540 -270 1540 -240 {lab=ck8_x1}
N 1540 -240 1540 -210 {lab=ck8_x1}
N 1540 -240 1660 -240 {lab=ck8_x1}
C {lab_pin.sym} 1540 -330 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1540 -300 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1540 -180 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1540 -150 0 1 {name=l42 lab=vss}
C {pmos_lvt.sym} 1680 -300 0 0 {name=Nbuf_ck8_1p nfin=28}
C {nmos_lvt.sym} 1680 -180 0 0 {name=Nbuf_ck8_1n nfin=20}
N 1660 -300 1660 -240 {lab=ck8_x1}
N 1660 -240 1660 -180 {lab=ck8_x1}
N 1700 -270 1700 -240 {lab=ck8_x2}
N 1700 -240 1700 -210 {lab=ck8_x2}
N 1700 -240 1820 -240 {lab=ck8_x2}
C {lab_pin.sym} 1660 -240 0 0 {name=l43 lab=ck8_x1}
C {lab_pin.sym} 1700 -330 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1700 -300 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1700 -180 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1700 -150 0 1 {name=l47 lab=vss}
C {pmos_lvt.sym} 1840 -300 0 0 {name=Nbuf_ck8_2p nfin=84}
C {nmos_lvt.sym} 1840 -180 0 0 {name=Nbuf_ck8_2n nfin=64}
N 1820 -300 1820 -240 {lab=ck8_x2}
N 1820 -240 1820 -180 {lab=ck8_x2}
N 1860 -270 1860 -240 {lab=ck8}
N 1860 -240 1860 -210 {lab=ck8}
N 1860 -240 1960 -240 {lab=ck8}
C {lab_pin.sym} 1960 -240 0 1 {name=l48 lab=ck8}
C {lab_pin.sym} 1860 -330 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1860 -300 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1860 -180 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1860 -150 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1420 160 0 0 {name=l53 lab=lim2_p}
N 1420 160 1500 160 {lab=lim2_p}
C {pmos_lvt.sym} 1520 100 0 0 {name=Nbuf_ck8b_0p nfin=64}
C {nmos_lvt.sym} 1520 220 0 0 {name=Nbuf_ck8b_0n nfin=24}
N 1500 100 1500 160 {lab=lim2_p}
N 1500 160 1500 220 {lab=lim2_p}
N 1540 130 1540 160 {lab=ck8b_x1}
N 1540 160 1540 190 {lab=ck8b_x1}
N 1540 160 1660 160 {lab=ck8b_x1}
C {lab_pin.sym} 1540 70 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1540 100 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1540 220 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1540 250 0 1 {name=l57 lab=vss}
C {pmos_lvt.sym} 1680 100 0 0 {name=Nbuf_ck8b_1p nfin=28}
C {nmos_lvt.sym} 1680 220 0 0 {name=Nbuf_ck8b_1n nfin=20}
N 1660 100 1660 160 {lab=ck8b_x1}
N 1660 160 1660 220 {lab=ck8b_x1}
N 1700 130 1700 160 {lab=ck8b_x2}
N 1700 160 1700 190 {lab=ck8b_x2}
N 1700 160 1820 160 {lab=ck8b_x2}
C {lab_pin.sym} 1660 160 0 0 {name=l58 lab=ck8b_x1}
C {lab_pin.sym} 1700 70 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1700 100 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1700 220 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1700 250 0 1 {name=l62 lab=vss}
C {pmos_lvt.sym} 1840 100 0 0 {name=Nbuf_ck8b_2p nfin=84}
C {nmos_lvt.sym} 1840 220 0 0 {name=Nbuf_ck8b_2n nfin=64}
N 1820 100 1820 160 {lab=ck8b_x2}
N 1820 160 1820 220 {lab=ck8b_x2}
N 1860 130 1860 160 {lab=ck8b}
N 1860 160 1860 190 {lab=ck8b}
N 1860 160 1960 160 {lab=ck8b}
C {lab_pin.sym} 1960 160 0 1 {name=l63 lab=ck8b}
C {lab_pin.sym} 1860 70 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1860 100 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1860 220 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1860 250 0 1 {name=l67 lab=vss}
T {weak cross pair, holds ck8 and ck8b complementary and averages the two threshold errors} 2080 -450 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2120 -300 0 0 {name=Ncross_ck8_x1_p nfin=3}
C {nmos_lvt.sym} 2120 -180 0 0 {name=Ncross_ck8_x1_n nfin=2}
N 2100 -300 2100 -240 {lab=ck8_x1}
N 2100 -240 2100 -180 {lab=ck8_x1}
N 2140 -270 2140 -240 {lab=ck8b_x1}
N 2140 -240 2140 -210 {lab=ck8b_x1}
C {lab_pin.sym} 2100 -240 0 0 {name=l68 lab=ck8_x1}
C {lab_pin.sym} 2140 -240 0 1 {name=l69 lab=ck8b_x1}
C {lab_pin.sym} 2140 -330 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 2140 -300 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2140 -180 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 2140 -150 0 1 {name=l73 lab=vss}
C {pmos_lvt.sym} 2120 100 0 0 {name=Ncross_ck8b_x1_p nfin=3}
C {nmos_lvt.sym} 2120 220 0 0 {name=Ncross_ck8b_x1_n nfin=2}
N 2100 100 2100 160 {lab=ck8b_x1}
N 2100 160 2100 220 {lab=ck8b_x1}
N 2140 130 2140 160 {lab=ck8_x1}
N 2140 160 2140 190 {lab=ck8_x1}
C {lab_pin.sym} 2100 160 0 0 {name=l74 lab=ck8b_x1}
C {lab_pin.sym} 2140 160 0 1 {name=l75 lab=ck8_x1}
C {lab_pin.sym} 2140 70 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 2140 100 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2140 220 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2140 250 0 1 {name=l79 lab=vss}
T {DAC reference, 0.35 vdd across Rref held by the amplifier} 0 640 0 0 0.3 0.3 {}
T {Nref is one thermometer unit, so every unit runs at 0.2 vdd across its own resistor and the unit current is k vdd / R} 0 670 0 0 0.2 0.2 {}
C {res.sym} 100 800 0 0 {name=Rdiv_top value="\{35k*rscale\}"}
C {res.sym} 100 900 0 0 {name=Rdiv_bot value="\{65k*rscale\}"}
T {ref_tap at 0.65 vdd} 130 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 770 0 0 {name=l80 lab=vdd}
N 100 830 100 850 {lab=ref_tap}
N 100 850 100 870 {lab=ref_tap}
C {lab_pin.sym} 100 850 0 0 {name=l81 lab=ref_tap}
C {lab_pin.sym} 100 930 0 0 {name=l82 lab=vss}
C {pmos_lvt.sym} 380 760 0 0 {name=Nref_amp_diode nfin=128}
C {pmos_lvt.sym} 580 760 0 0 {name=Nref_amp_load nfin=128}
C {nmos_lvt.sym} 380 880 0 0 {name=Nref_amp_sense nfin=128}
C {nmos_lvt.sym} 580 880 0 0 {name=Nref_amp_tap nfin=128}
T {128 fins each, 0.6 % of DAC gain for one device's threshold sigma} 640 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 730 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 400 760 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 600 730 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 600 760 0 1 {name=l86 lab=vdd}
N 400 790 400 820 {lab=ref_amp_mirror}
N 400 820 400 850 {lab=ref_amp_mirror}
N 600 790 600 820 {lab=vb_unit}
N 600 820 600 850 {lab=vb_unit}
N 360 760 340 760 {lab=ref_amp_mirror}
N 340 760 340 820 {lab=ref_amp_mirror}
N 340 820 400 820 {lab=ref_amp_mirror}
N 560 760 540 760 {lab=ref_amp_mirror}
N 540 760 540 700 {lab=ref_amp_mirror}
N 540 700 340 700 {lab=ref_amp_mirror}
N 340 700 340 760 {lab=ref_amp_mirror}
C {lab_pin.sym} 360 880 0 0 {name=l87 lab=ref_drain}
C {lab_pin.sym} 560 880 0 0 {name=l88 lab=ref_tap}
C {lab_pin.sym} 400 880 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 600 880 0 1 {name=l90 lab=vss}
N 400 910 400 940 {lab=ref_amp_tail}
N 400 940 500 940 {lab=ref_amp_tail}
N 500 940 600 940 {lab=ref_amp_tail}
N 600 910 600 940 {lab=ref_amp_tail}
C {nmos_lvt.sym} 480 970 0 0 {name=Nref_amp_tail nfin=4}
T {4 fins, 20 uA} 520 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 970 0 0 {name=l91 lab=vb_dac}
C {lab_pin.sym} 500 970 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 500 1000 0 1 {name=l93 lab=vss}
N 600 820 700 820 {lab=vb_unit}
N 700 820 700 870 {lab=vb_unit}
N 700 870 760 870 {lab=vb_unit}
N 700 870 700 930 {lab=vb_unit}
C {lab_pin.sym} 700 820 0 1 {name=l94 lab=vb_unit}
C {capa.sym} 700 960 0 0 {name=Cbias value="\{200f*cscale\}"}
T {sets the loop's dominant pole and takes the steering kickback} 560 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 990 0 0 {name=l95 lab=vss}
C {res.sym} 800 780 0 0 {name=Rref value="\{5.46875k*rscale\}"}
T {1.75 x Rdeg_therm, 45 uA at tt} 840 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 750 0 0 {name=l96 lab=vdd}
N 800 810 800 840 {lab=ref_drain}
C {lab_pin.sym} 800 810 0 1 {name=l97 lab=ref_drain}
C {nmos_lvt.sym} 780 870 0 0 {name=Nref nfin=128}
C {lab_pin.sym} 800 870 0 1 {name=l98 lab=vss}
N 800 900 800 930 {lab=ref_deg}
C {res.sym} 800 960 0 0 {name=Rref_deg value="\{3.125k*rscale\}"}
C {lab_pin.sym} 800 990 0 0 {name=l99 lab=vss}
T {DAC units, steered between shape_n (code up) and shape_p} 1000 640 0 0 0.3 0.3 {}
T {seven 8-LSB thermometer units, 128 fins on 3.125 kohm (0.2 vdd, 45 uA), 1.2 % current sigma} 1000 670 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1080 760 0 0 {name=Nsteer_therm[7:1] nfin=16}
C {nmos_lvt.sym} 1280 760 0 0 {name=Nsteer_therm_b[7:1] nfin=16}
T {16 fins, leave about 0.2 V across the unit} 1340 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 730 0 1 {name=l100 lab=shape_n}
C {lab_pin.sym} 1300 730 0 1 {name=l101 lab=shape_p}
C {lab_pin.sym} 1060 760 0 0 {name=l102 lab=therm_f[7:1]}
C {lab_pin.sym} 1260 760 0 0 {name=l103 lab=therm_b_f[7:1]}
C {lab_pin.sym} 1100 760 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 1300 760 0 1 {name=l105 lab=vss}
N 1100 790 1100 820 {lab=unit_therm[7:1]}
N 1100 820 1200 820 {lab=unit_therm[7:1]}
N 1200 820 1300 820 {lab=unit_therm[7:1]}
N 1300 790 1300 820 {lab=unit_therm[7:1]}
C {nmos_lvt.sym} 1180 850 0 0 {name=Nunit_therm[7:1] nfin=128}
C {lab_pin.sym} 1160 850 0 0 {name=l106 lab=vb_unit}
C {lab_pin.sym} 1200 850 0 1 {name=l107 lab=vss}
N 1200 880 1200 900 {lab=deg_therm[7:1]}
C {res.sym} 1200 930 0 0 {name=Rdeg_therm[7:1] value="\{3.125k*rscale\}"}
C {lab_pin.sym} 1200 960 0 0 {name=l108 lab=vss}
T {binary units 1, 2 and 4 LSB at the thermometer units' current density} 1480 670 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1480 760 0 0 {name=Nsteer_bin[2:0] nfin=4}
C {nmos_lvt.sym} 1680 760 0 0 {name=Nsteer_bin_b[2:0] nfin=4}
C {lab_pin.sym} 1500 730 0 1 {name=l109 lab=shape_n}
C {lab_pin.sym} 1700 730 0 1 {name=l110 lab=shape_p}
C {lab_pin.sym} 1460 760 0 0 {name=l111 lab=bin_f[2:0]}
C {lab_pin.sym} 1660 760 0 0 {name=l112 lab=bin_b_f[2:0]}
C {lab_pin.sym} 1500 760 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1700 760 0 1 {name=l114 lab=vss}
N 1500 790 1500 820 {lab=unit_bin[2:0]}
N 1500 820 1600 820 {lab=unit_bin[2:0]}
N 1600 820 1700 820 {lab=unit_bin[2:0]}
N 1700 790 1700 820 {lab=unit_bin[2:0]}
C {lab_pin.sym} 1600 820 0 0 {name=l115 lab=unit_bin[2:0]}
C {nmos_lvt.sym} 1880 850 0 0 {name=Nunit_bin[0] nfin=16}
C {nmos_lvt.sym} 2080 850 0 0 {name=Nunit_bin[1] nfin=32}
C {nmos_lvt.sym} 2280 850 0 0 {name=Nunit_bin[2] nfin=64}
C {lab_pin.sym} 1900 820 0 1 {name=l116 lab=unit_bin[0]}
C {lab_pin.sym} 2100 820 0 1 {name=l117 lab=unit_bin[1]}
C {lab_pin.sym} 2300 820 0 1 {name=l118 lab=unit_bin[2]}
C {lab_pin.sym} 1860 850 0 0 {name=l119 lab=vb_unit}
C {lab_pin.sym} 2060 850 0 0 {name=l120 lab=vb_unit}
C {lab_pin.sym} 2260 850 0 0 {name=l121 lab=vb_unit}
C {lab_pin.sym} 1900 850 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 2100 850 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2300 850 0 1 {name=l124 lab=vss}
N 1900 880 1900 900 {lab=deg_bin[0]}
N 2100 880 2100 900 {lab=deg_bin[1]}
N 2300 880 2300 900 {lab=deg_bin[2]}
C {res.sym} 1900 930 0 0 {name=Rdeg_bin[0] value="\{25k*rscale\}"}
C {res.sym} 2100 930 0 0 {name=Rdeg_bin[1] value="\{12.5k*rscale\}"}
C {res.sym} 2300 930 0 0 {name=Rdeg_bin[2] value="\{6.25k*rscale\}"}
C {lab_pin.sym} 1900 960 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 2100 960 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 2300 960 0 0 {name=l127 lab=vss}
T {control filters, 1.6 ns at tt and 1.16 ns at ff} 1000 1100 0 0 0.3 0.3 {}
C {res.sym} 1000 1200 0 0 {name=Rf_therm[7:1] value="\{20k*rscale\}"}
C {capa.sym} 1000 1290 0 0 {name=Cf_therm[7:1] value="\{80f*cscale\}"}
C {lab_pin.sym} 1000 1170 0 0 {name=l128 lab=therm[7:1]}
N 1000 1230 1000 1260 {lab=therm_f[7:1]}
C {lab_pin.sym} 1000 1230 0 1 {name=l129 lab=therm_f[7:1]}
C {lab_pin.sym} 1000 1320 0 0 {name=l130 lab=vss}
C {res.sym} 1200 1200 0 0 {name=Rf_therm_b[7:1] value="\{20k*rscale\}"}
C {capa.sym} 1200 1290 0 0 {name=Cf_therm_b[7:1] value="\{80f*cscale\}"}
C {lab_pin.sym} 1200 1170 0 0 {name=l131 lab=therm_b[7:1]}
N 1200 1230 1200 1260 {lab=therm_b_f[7:1]}
C {lab_pin.sym} 1200 1230 0 1 {name=l132 lab=therm_b_f[7:1]}
C {lab_pin.sym} 1200 1320 0 0 {name=l133 lab=vss}
C {res.sym} 1400 1200 0 0 {name=Rf_bin[2:0] value="\{20k*rscale\}"}
C {capa.sym} 1400 1290 0 0 {name=Cf_bin[2:0] value="\{80f*cscale\}"}
C {lab_pin.sym} 1400 1170 0 0 {name=l134 lab=bin[2:0]}
N 1400 1230 1400 1260 {lab=bin_f[2:0]}
C {lab_pin.sym} 1400 1230 0 1 {name=l135 lab=bin_f[2:0]}
C {lab_pin.sym} 1400 1320 0 0 {name=l136 lab=vss}
C {res.sym} 1600 1200 0 0 {name=Rf_bin_b[2:0] value="\{20k*rscale\}"}
C {capa.sym} 1600 1290 0 0 {name=Cf_bin_b[2:0] value="\{80f*cscale\}"}
C {lab_pin.sym} 1600 1170 0 0 {name=l137 lab=bin_b[2:0]}
N 1600 1230 1600 1260 {lab=bin_b_f[2:0]}
C {lab_pin.sym} 1600 1230 0 1 {name=l138 lab=bin_b_f[2:0]}
C {lab_pin.sym} 1600 1320 0 0 {name=l139 lab=vss}
T {code decode, static, 1-fin gates} 0 1400 0 0 0.3 0.3 {}
T {therm_b[k] is low when dcc5..dcc3 is k or more} 0 1430 0 0 0.2 0.2 {}
T {therm_b[1], nor3} 0 1480 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 80 1540 0 0 {name=Ndec1_pa nfin=1}
C {pmos_lvt.sym} 80 1620 0 0 {name=Ndec1_pb nfin=1}
C {pmos_lvt.sym} 80 1700 0 0 {name=Ndec1_pc nfin=1}
C {lab_pin.sym} 100 1510 0 1 {name=l140 lab=vdd}
N 100 1570 100 1590 {lab=dec1_x}
N 100 1650 100 1670 {lab=dec1_y}
N 100 1730 100 1760 {lab=therm_b[1]}
C {lab_pin.sym} 100 1760 0 1 {name=l141 lab=therm_b[1]}
C {lab_pin.sym} 60 1540 0 0 {name=l142 lab=dcc5}
C {lab_pin.sym} 60 1620 0 0 {name=l143 lab=dcc4}
C {lab_pin.sym} 60 1700 0 0 {name=l144 lab=dcc3}
C {lab_pin.sym} 100 1540 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 100 1620 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 100 1700 0 1 {name=l147 lab=vdd}
C {nmos_lvt.sym} 0 1820 0 0 {name=Ndec1_na nfin=1}
C {nmos_lvt.sym} 100 1820 0 0 {name=Ndec1_nb nfin=1}
C {nmos_lvt.sym} 200 1820 0 0 {name=Ndec1_nc nfin=1}
N 20 1790 120 1790 {lab=therm_b[1]}
N 120 1790 220 1790 {lab=therm_b[1]}
N 100 1760 120 1760 {lab=therm_b[1]}
N 120 1760 120 1790 {lab=therm_b[1]}
C {lab_pin.sym} -20 1820 0 0 {name=l148 lab=dcc5}
C {lab_pin.sym} 80 1820 0 0 {name=l149 lab=dcc4}
C {lab_pin.sym} 180 1820 0 0 {name=l150 lab=dcc3}
N 20 1850 120 1850 {lab=vss}
N 120 1850 220 1850 {lab=vss}
C {lab_pin.sym} 220 1850 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 120 1820 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 220 1820 0 1 {name=l154 lab=vss}
T {therm_b[2], nor2} 400 1480 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 480 1540 0 0 {name=Ndec2_pa nfin=1}
C {pmos_lvt.sym} 480 1620 0 0 {name=Ndec2_pb nfin=1}
C {lab_pin.sym} 500 1510 0 1 {name=l155 lab=vdd}
N 500 1570 500 1590 {lab=dec2_x}
N 500 1650 500 1760 {lab=therm_b[2]}
C {lab_pin.sym} 500 1760 0 1 {name=l156 lab=therm_b[2]}
C {lab_pin.sym} 460 1540 0 0 {name=l157 lab=dcc5}
C {lab_pin.sym} 460 1620 0 0 {name=l158 lab=dcc4}
C {lab_pin.sym} 500 1540 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 500 1620 0 1 {name=l160 lab=vdd}
C {nmos_lvt.sym} 400 1820 0 0 {name=Ndec2_na nfin=1}
C {nmos_lvt.sym} 500 1820 0 0 {name=Ndec2_nb nfin=1}
N 420 1790 500 1790 {lab=therm_b[2]}
N 500 1790 520 1790 {lab=therm_b[2]}
N 500 1760 500 1790 {lab=therm_b[2]}
C {lab_pin.sym} 380 1820 0 0 {name=l161 lab=dcc5}
C {lab_pin.sym} 480 1820 0 0 {name=l162 lab=dcc4}
N 420 1850 520 1850 {lab=vss}
C {lab_pin.sym} 520 1850 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 420 1820 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 520 1820 0 1 {name=l165 lab=vss}
T {therm_b[3], not (dcc5 or (dcc4 and dcc3))} 700 1480 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 780 1540 0 0 {name=Ndec3_pa nfin=1}
C {pmos_lvt.sym} 740 1640 0 0 {name=Ndec3_pb nfin=1}
C {pmos_lvt.sym} 860 1640 0 0 {name=Ndec3_pc nfin=1}
C {lab_pin.sym} 800 1510 0 1 {name=l166 lab=vdd}
N 800 1570 800 1590 {lab=dec3_x}
N 760 1590 800 1590 {lab=dec3_x}
N 800 1590 880 1590 {lab=dec3_x}
N 760 1590 760 1610 {lab=dec3_x}
N 880 1590 880 1610 {lab=dec3_x}
N 760 1670 760 1700 {lab=therm_b[3]}
N 760 1700 880 1700 {lab=therm_b[3]}
N 880 1670 880 1700 {lab=therm_b[3]}
C {lab_pin.sym} 880 1700 0 1 {name=l167 lab=therm_b[3]}
C {lab_pin.sym} 760 1540 0 0 {name=l168 lab=dcc5}
C {lab_pin.sym} 720 1640 0 0 {name=l169 lab=dcc4}
C {lab_pin.sym} 840 1640 0 0 {name=l170 lab=dcc3}
C {lab_pin.sym} 800 1540 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 760 1640 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 880 1640 0 1 {name=l173 lab=vdd}
C {nmos_lvt.sym} 720 1800 0 0 {name=Ndec3_na nfin=1}
C {nmos_lvt.sym} 860 1800 0 0 {name=Ndec3_nb nfin=1}
C {nmos_lvt.sym} 860 1880 0 0 {name=Ndec3_nc nfin=1}
N 740 1770 880 1770 {lab=therm_b[3]}
C {lab_pin.sym} 740 1770 0 0 {name=l174 lab=therm_b[3]}
N 880 1830 880 1850 {lab=dec3_y}
C {lab_pin.sym} 700 1800 0 0 {name=l175 lab=dcc5}
C {lab_pin.sym} 840 1800 0 0 {name=l176 lab=dcc4}
C {lab_pin.sym} 840 1880 0 0 {name=l177 lab=dcc3}
C {lab_pin.sym} 740 1830 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 740 1800 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 880 1800 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 880 1880 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 880 1910 0 1 {name=l182 lab=vss}
T {therm_b[4], not dcc5} 1100 1480 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1180 1560 0 0 {name=Ndec4_p nfin=1}
C {nmos_lvt.sym} 1180 1680 0 0 {name=Ndec4_n nfin=1}
N 1160 1560 1160 1620 {lab=dcc5}
N 1160 1620 1160 1680 {lab=dcc5}
N 1200 1590 1200 1620 {lab=therm_b[4]}
N 1200 1620 1200 1650 {lab=therm_b[4]}
C {lab_pin.sym} 1160 1620 0 0 {name=l183 lab=dcc5}
C {lab_pin.sym} 1200 1620 0 1 {name=l184 lab=therm_b[4]}
C {lab_pin.sym} 1200 1530 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1200 1560 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 1200 1680 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1200 1710 0 1 {name=l188 lab=vss}
T {therm_b[5], not (dcc5 and (dcc4 or dcc3))} 1400 1480 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1480 1560 0 0 {name=Ndec5_pa nfin=1}
C {pmos_lvt.sym} 1600 1540 0 0 {name=Ndec5_pc nfin=1}
C {pmos_lvt.sym} 1600 1620 0 0 {name=Ndec5_pb nfin=1}
C {lab_pin.sym} 1500 1530 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 1620 1510 0 1 {name=l190 lab=vdd}
N 1620 1570 1620 1590 {lab=dec5_x}
N 1500 1590 1500 1700 {lab=therm_b[5]}
N 1500 1700 1620 1700 {lab=therm_b[5]}
N 1620 1650 1620 1700 {lab=therm_b[5]}
C {lab_pin.sym} 1620 1700 0 1 {name=l191 lab=therm_b[5]}
C {lab_pin.sym} 1460 1560 0 0 {name=l192 lab=dcc5}
C {lab_pin.sym} 1580 1540 0 0 {name=l193 lab=dcc3}
C {lab_pin.sym} 1580 1620 0 0 {name=l194 lab=dcc4}
C {lab_pin.sym} 1500 1560 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 1620 1540 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 1620 1620 0 1 {name=l197 lab=vdd}
C {nmos_lvt.sym} 1480 1800 0 0 {name=Ndec5_na nfin=1}
C {nmos_lvt.sym} 1440 1900 0 0 {name=Ndec5_nb nfin=1}
C {nmos_lvt.sym} 1560 1900 0 0 {name=Ndec5_nc nfin=1}
C {lab_pin.sym} 1500 1770 0 1 {name=l198 lab=therm_b[5]}
N 1500 1830 1500 1850 {lab=dec5_y}
N 1460 1850 1500 1850 {lab=dec5_y}
N 1500 1850 1580 1850 {lab=dec5_y}
N 1460 1850 1460 1870 {lab=dec5_y}
N 1580 1850 1580 1870 {lab=dec5_y}
N 1460 1930 1580 1930 {lab=vss}
C {lab_pin.sym} 1580 1930 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1460 1800 0 0 {name=l200 lab=dcc5}
C {lab_pin.sym} 1420 1900 0 0 {name=l201 lab=dcc4}
C {lab_pin.sym} 1540 1900 0 0 {name=l202 lab=dcc3}
C {lab_pin.sym} 1500 1800 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1460 1900 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 1580 1900 0 1 {name=l205 lab=vss}
T {therm_b[6], nand2} 1800 1480 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1880 1560 0 0 {name=Ndec6_pa nfin=1}
C {pmos_lvt.sym} 1980 1560 0 0 {name=Ndec6_pb nfin=1}
N 1900 1530 2000 1530 {lab=vdd}
C {lab_pin.sym} 1900 1530 0 0 {name=l206 lab=vdd}
N 1900 1590 1900 1620 {lab=therm_b[6]}
N 1900 1620 2000 1620 {lab=therm_b[6]}
N 2000 1590 2000 1620 {lab=therm_b[6]}
N 1900 1620 1900 1650 {lab=therm_b[6]}
C {lab_pin.sym} 2000 1620 0 1 {name=l207 lab=therm_b[6]}
C {lab_pin.sym} 1860 1560 0 0 {name=l208 lab=dcc5}
C {lab_pin.sym} 1960 1560 0 0 {name=l209 lab=dcc4}
C {lab_pin.sym} 1900 1560 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 2000 1560 0 1 {name=l211 lab=vdd}
C {nmos_lvt.sym} 1880 1680 0 0 {name=Ndec6_na nfin=1}
C {nmos_lvt.sym} 1880 1760 0 0 {name=Ndec6_nb nfin=1}
N 1900 1710 1900 1730 {lab=dec6_x}
C {lab_pin.sym} 1860 1680 0 0 {name=l212 lab=dcc5}
C {lab_pin.sym} 1860 1760 0 0 {name=l213 lab=dcc4}
C {lab_pin.sym} 1900 1680 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 1900 1760 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1900 1790 0 1 {name=l216 lab=vss}
T {therm_b[7], nand3} 2200 1480 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2280 1560 0 0 {name=Ndec7_pa nfin=1}
C {pmos_lvt.sym} 2380 1560 0 0 {name=Ndec7_pb nfin=1}
C {pmos_lvt.sym} 2480 1560 0 0 {name=Ndec7_pc nfin=1}
N 2300 1530 2400 1530 {lab=vdd}
N 2400 1530 2500 1530 {lab=vdd}
C {lab_pin.sym} 2300 1530 0 0 {name=l217 lab=vdd}
N 2300 1590 2300 1620 {lab=therm_b[7]}
N 2300 1620 2400 1620 {lab=therm_b[7]}
N 2400 1620 2500 1620 {lab=therm_b[7]}
N 2400 1590 2400 1620 {lab=therm_b[7]}
N 2500 1590 2500 1620 {lab=therm_b[7]}
N 2300 1620 2300 1650 {lab=therm_b[7]}
C {lab_pin.sym} 2500 1620 0 1 {name=l218 lab=therm_b[7]}
C {lab_pin.sym} 2260 1560 0 0 {name=l219 lab=dcc5}
C {lab_pin.sym} 2360 1560 0 0 {name=l220 lab=dcc4}
C {lab_pin.sym} 2460 1560 0 0 {name=l221 lab=dcc3}
C {lab_pin.sym} 2300 1560 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 2400 1560 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 2500 1560 0 1 {name=l224 lab=vdd}
C {nmos_lvt.sym} 2280 1680 0 0 {name=Ndec7_na nfin=1}
C {nmos_lvt.sym} 2280 1760 0 0 {name=Ndec7_nb nfin=1}
C {nmos_lvt.sym} 2280 1840 0 0 {name=Ndec7_nc nfin=1}
N 2300 1710 2300 1730 {lab=dec7_x}
N 2300 1790 2300 1810 {lab=dec7_y}
C {lab_pin.sym} 2260 1680 0 0 {name=l225 lab=dcc5}
C {lab_pin.sym} 2260 1760 0 0 {name=l226 lab=dcc4}
C {lab_pin.sym} 2260 1840 0 0 {name=l227 lab=dcc3}
C {lab_pin.sym} 2300 1680 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 2300 1760 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 2300 1840 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 2300 1870 0 1 {name=l231 lab=vss}
T {unit enables, both polarities} 2700 1480 0 0 0.3 0.3 {}
C {pmos_lvt.sym} 2780 1560 0 0 {name=Ntherm_p[7:1] nfin=1}
C {nmos_lvt.sym} 2780 1680 0 0 {name=Ntherm_n[7:1] nfin=1}
N 2760 1560 2760 1620 {lab=therm_b[7:1]}
N 2760 1620 2760 1680 {lab=therm_b[7:1]}
N 2800 1590 2800 1620 {lab=therm[7:1]}
N 2800 1620 2800 1650 {lab=therm[7:1]}
C {lab_pin.sym} 2760 1620 0 0 {name=l232 lab=therm_b[7:1]}
C {lab_pin.sym} 2800 1620 0 1 {name=l233 lab=therm[7:1]}
C {lab_pin.sym} 2800 1530 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 2800 1560 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 2800 1680 0 1 {name=l236 lab=vss}
C {lab_pin.sym} 2800 1710 0 1 {name=l237 lab=vss}
C {pmos_lvt.sym} 3000 1560 0 0 {name=Nbin_inv0_p nfin=1}
C {nmos_lvt.sym} 3000 1680 0 0 {name=Nbin_inv0_n nfin=1}
N 2980 1560 2980 1620 {lab=dcc0}
N 2980 1620 2980 1680 {lab=dcc0}
N 3020 1590 3020 1620 {lab=bin_b[0]}
N 3020 1620 3020 1650 {lab=bin_b[0]}
N 3020 1620 3120 1620 {lab=bin_b[0]}
C {lab_pin.sym} 2980 1620 0 0 {name=l238 lab=dcc0}
C {lab_pin.sym} 3020 1530 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 3020 1560 0 1 {name=l240 lab=vdd}
C {lab_pin.sym} 3020 1680 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 3020 1710 0 1 {name=l242 lab=vss}
C {pmos_lvt.sym} 3140 1560 0 0 {name=Nbin_buf0_p nfin=1}
C {nmos_lvt.sym} 3140 1680 0 0 {name=Nbin_buf0_n nfin=1}
N 3120 1560 3120 1620 {lab=bin_b[0]}
N 3120 1620 3120 1680 {lab=bin_b[0]}
N 3160 1590 3160 1620 {lab=bin[0]}
N 3160 1620 3160 1650 {lab=bin[0]}
C {lab_pin.sym} 3160 1620 0 1 {name=l243 lab=bin[0]}
C {lab_pin.sym} 3160 1530 0 1 {name=l244 lab=vdd}
C {lab_pin.sym} 3160 1560 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 3160 1680 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 3160 1710 0 1 {name=l247 lab=vss}
C {pmos_lvt.sym} 3000 1800 0 0 {name=Nbin_inv1_p nfin=1}
C {nmos_lvt.sym} 3000 1920 0 0 {name=Nbin_inv1_n nfin=1}
N 2980 1800 2980 1860 {lab=dcc1}
N 2980 1860 2980 1920 {lab=dcc1}
N 3020 1830 3020 1860 {lab=bin_b[1]}
N 3020 1860 3020 1890 {lab=bin_b[1]}
N 3020 1860 3120 1860 {lab=bin_b[1]}
C {lab_pin.sym} 2980 1860 0 0 {name=l248 lab=dcc1}
C {lab_pin.sym} 3020 1770 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 3020 1800 0 1 {name=l250 lab=vdd}
C {lab_pin.sym} 3020 1920 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 3020 1950 0 1 {name=l252 lab=vss}
C {pmos_lvt.sym} 3140 1800 0 0 {name=Nbin_buf1_p nfin=1}
C {nmos_lvt.sym} 3140 1920 0 0 {name=Nbin_buf1_n nfin=1}
N 3120 1800 3120 1860 {lab=bin_b[1]}
N 3120 1860 3120 1920 {lab=bin_b[1]}
N 3160 1830 3160 1860 {lab=bin[1]}
N 3160 1860 3160 1890 {lab=bin[1]}
C {lab_pin.sym} 3160 1860 0 1 {name=l253 lab=bin[1]}
C {lab_pin.sym} 3160 1770 0 1 {name=l254 lab=vdd}
C {lab_pin.sym} 3160 1800 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 3160 1920 0 1 {name=l256 lab=vss}
C {lab_pin.sym} 3160 1950 0 1 {name=l257 lab=vss}
C {pmos_lvt.sym} 3000 2040 0 0 {name=Nbin_inv2_p nfin=1}
C {nmos_lvt.sym} 3000 2160 0 0 {name=Nbin_inv2_n nfin=1}
N 2980 2040 2980 2100 {lab=dcc2}
N 2980 2100 2980 2160 {lab=dcc2}
N 3020 2070 3020 2100 {lab=bin_b[2]}
N 3020 2100 3020 2130 {lab=bin_b[2]}
N 3020 2100 3120 2100 {lab=bin_b[2]}
C {lab_pin.sym} 2980 2100 0 0 {name=l258 lab=dcc2}
C {lab_pin.sym} 3020 2010 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 3020 2040 0 1 {name=l260 lab=vdd}
C {lab_pin.sym} 3020 2160 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 3020 2190 0 1 {name=l262 lab=vss}
C {pmos_lvt.sym} 3140 2040 0 0 {name=Nbin_buf2_p nfin=1}
C {nmos_lvt.sym} 3140 2160 0 0 {name=Nbin_buf2_n nfin=1}
N 3120 2040 3120 2100 {lab=bin_b[2]}
N 3120 2100 3120 2160 {lab=bin_b[2]}
N 3160 2070 3160 2100 {lab=bin[2]}
N 3160 2100 3160 2130 {lab=bin[2]}
C {lab_pin.sym} 3160 2100 0 1 {name=l263 lab=bin[2]}
C {lab_pin.sym} 3160 2010 0 1 {name=l264 lab=vdd}
C {lab_pin.sym} 3160 2040 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 3160 2160 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 3160 2190 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 200 -120 0 0 {name=l300 lab=tail1}
C {lab_pin.sym} 700 -120 0 0 {name=l301 lab=tail2}
C {lab_pin.sym} 1100 -120 0 0 {name=l302 lab=tail3}
C {lab_pin.sym} 1820 -240 0 0 {name=l303 lab=ck8_x2}
C {lab_pin.sym} 1820 160 0 0 {name=l304 lab=ck8b_x2}
C {lab_pin.sym} 340 820 0 0 {name=l305 lab=ref_amp_mirror}
C {lab_pin.sym} 500 940 0 0 {name=l306 lab=ref_amp_tail}
C {lab_pin.sym} 800 930 0 1 {name=l307 lab=ref_deg}
C {lab_pin.sym} 1200 820 0 0 {name=l308 lab=unit_therm[7:1]}
C {lab_pin.sym} 1200 900 0 1 {name=l309 lab=deg_therm[7:1]}
C {lab_pin.sym} 1900 900 0 1 {name=l310 lab=deg_bin[0]}
C {lab_pin.sym} 2100 900 0 1 {name=l311 lab=deg_bin[1]}
C {lab_pin.sym} 2300 900 0 1 {name=l312 lab=deg_bin[2]}
C {lab_pin.sym} 3020 1620 0 1 {name=l313 lab=bin_b[0]}
C {lab_pin.sym} 3020 1860 0 1 {name=l314 lab=bin_b[1]}
C {lab_pin.sym} 3020 2100 0 1 {name=l315 lab=bin_b[2]}
C {lab_pin.sym} 100 1590 0 1 {name=l316 lab=dec1_x}
C {lab_pin.sym} 100 1670 0 1 {name=l317 lab=dec1_y}
C {lab_pin.sym} 500 1590 0 1 {name=l318 lab=dec2_x}
C {lab_pin.sym} 800 1590 0 1 {name=l319 lab=dec3_x}
C {lab_pin.sym} 880 1850 0 1 {name=l320 lab=dec3_y}
C {lab_pin.sym} 1620 1590 0 1 {name=l321 lab=dec5_x}
C {lab_pin.sym} 1500 1850 0 1 {name=l322 lab=dec5_y}
C {lab_pin.sym} 1900 1730 0 1 {name=l323 lab=dec6_x}
C {lab_pin.sym} 2300 1730 0 1 {name=l324 lab=dec7_x}
C {lab_pin.sym} 2300 1810 0 1 {name=l325 lab=dec7_y}
