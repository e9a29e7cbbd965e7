.subckt tree8to2 d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b odd even vdd vss
Xs0 d0 d4 ck2 ck2b s0 vdd vss latch_mux2
Xs1 d1 d5 ck2 ck2b s1 vdd vss latch_mux2
Xs2 d2 d6 ck2 ck2b s2 vdd vss latch_mux2
Xs3 d3 d7 ck2 ck2b s3 vdd vss latch_mux2
Xodd s0 s2 ck4 ck4b odd vdd vss latch_mux2
Xeven s1 s3 ck4 ck4b even vdd vss latch_mux2
.ends tree8to2
