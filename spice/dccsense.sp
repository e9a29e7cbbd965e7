.subckt dccsense ck8 ck8b cal_short cmp_clk trim0 trim1 trim2 trim3 trim4 cmp_out vdd vss
xfilter ck8 ck8b cal_short fp fn vdd vss duty_filter
xcmp fp fn cmp_clk trim0 trim1 trim2 trim3 trim4 cmp_out vdd vss strongarm
.ends dccsense
