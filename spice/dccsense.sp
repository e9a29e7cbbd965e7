.subckt dccsense ck8 ck8b cal_short cmp_clk trim0 trim1 trim2 trim3 trim4 cmp_out vdd vss
xfilter ck8 ck8b cal_short fp fn vdd vss duty_filter
xdecode trim0 trim1 trim2 trim3 trim4
+ pos_b1 pos_b2 pos_b3 pos_b4 pos_b5 pos_b6 pos_b7 pos_b8 pos_b9 pos_b10 pos_b11 pos_b12 pos_b13 pos_b14 pos_b15
+ neg_b1 neg_b2 neg_b3 neg_b4 neg_b5 neg_b6 neg_b7 neg_b8 neg_b9 neg_b10 neg_b11 neg_b12 neg_b13 neg_b14 neg_b15
+ vdd vss trim_decode
xcmp fp fn cmp_clk
+ pos_b1 pos_b2 pos_b3 pos_b4 pos_b5 pos_b6 pos_b7 pos_b8 pos_b9 pos_b10 pos_b11 pos_b12 pos_b13 pos_b14 pos_b15
+ neg_b1 neg_b2 neg_b3 neg_b4 neg_b5 neg_b6 neg_b7 neg_b8 neg_b9 neg_b10 neg_b11 neg_b12 neg_b13 neg_b14 neg_b15
+ cmp_out vdd vss strongarm
.ends dccsense
