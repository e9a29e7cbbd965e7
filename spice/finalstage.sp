.subckt finalstage odd even ck8 ck8b pe0 pe1 pe2 pe3 pe4 pe5 pe6 pe7 pe8 pe9 pe10 pe11 pe12 pe13 pe14 vb_cml vb_drv txp txn vdd vss
xodd_in odd vb_cml odd0p odd0n vdd vss cmos2cml
xeven_in even vb_cml even0p even0n vdd vss cmos2cml

* capture both streams on ck8 rising
xodd_l1 odd0p odd0n ck8b ck8 vb_cml odd1p odd1n vdd vss cml_latch
xodd_h2 odd1p odd1n ck8 ck8b vb_cml odd2p odd2n vdd vss cml_latch
xeven_l1 even0p even0n ck8b ck8 vb_cml even1p even1n vdd vss cml_latch
xeven_h2 even1p even1n ck8 ck8b vb_cml even2p even2n vdd vss cml_latch
xeven_l3 even2p even2n ck8b ck8 vb_cml even3p even3n vdd vss cml_latch

* post taps one UI behind
xodd_l3 odd2p odd2n ck8b ck8 vb_cml odd3p odd3n vdd vss cml_latch
xeven_h4 even3p even3n ck8 ck8b vb_cml even4p even4n vdd vss cml_latch

xmain_mux even3p even3n odd2p odd2n ck8 ck8b vb_cml mainp mainn vdd vss cml_mux2
xpost_mux odd3p odd3n even4p even4n ck8 ck8b vb_cml postp postn vdd vss cml_mux2

xmain_pre mainp mainn vb_cml mp mn vdd vss predriver
xpost_pre postp postn vb_cml pp pn vdd vss predriver

xdriver mp mn pp pn pe0 pe1 pe2 pe3 pe4 pe5 pe6 pe7 pe8 pe9 pe10 pe11 pe12 pe13 pe14 vb_drv txp txn vdd vss driver
.ends finalstage
