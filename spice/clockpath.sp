.subckt clockpath ck8_p ck8_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 vb_dac rst_n ck8 ck8b
+ ck4 ck4b ck2 ck2b ck1 ck1b ck500 ck500b vdd vss
Xbuffer ck8_p ck8_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 vb_dac ck8 ck8b vdd vss ckbuf_dcc
Xdiv4 ck8 ck8b rst_n ck4 ck4b vdd vss div2
Xdiv2 ck4 ck4b rst_n ck2 ck2b vdd vss div2
Xdiv1 ck2 ck2b rst_n ck1 ck1b vdd vss div2
Xdiv500 ck1 ck1b rst_n ck500 ck500b vdd vss div2
.ends clockpath
