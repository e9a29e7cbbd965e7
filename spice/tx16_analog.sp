.subckt tx16_analog vdd vss ck8_p ck8_n rst_n d0 d1 d2 d3 d4 d5 d6 d7 ck1 ck500
+ pe0 pe1 pe2 pe3 pe4 pe5 pe6 pe7 pe8 pe9 pe10 pe11 pe12 pe13 pe14
+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 trim0 trim1 trim2 trim3 trim4 cmp_clk cal_short cmp_out
+ iref txp txn

* bias
xbias iref vb_cml vb_drv vb_dac vdd vss bias

* clock buffer, dcc and dividers
xclock ck8_p ck8_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 vb_dac rst_n ck8 ck8b ck4 ck4b ck2 ck2b
+ ck1 ck1b ck500 ck500b vdd vss clockpath

* cmos 8:2 tree
xtree d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b odd even vdd vss tree8to2

* retiming, muxes, predrivers and driver
xfinal odd even ck8 ck8b pe0 pe1 pe2 pe3 pe4 pe5 pe6 pe7 pe8 pe9 pe10 pe11 pe12 pe13 pe14
+ vb_cml vb_drv txp txn vdd vss finalstage

* duty detector
xsense ck8 ck8b cal_short cmp_clk trim0 trim1 trim2 trim3 trim4 cmp_out vdd vss dccsense
.ends tx16_analog
