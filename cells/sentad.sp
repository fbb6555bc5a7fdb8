.subckt sentad vmon ibias pd clr
+ trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3
+ trim3_0 trim3_1 trim3_2 trim3_3 trim4_0 trim4_1 trim4_2 trim4_3
+ q0 q1 q2 q3 rdy vdd vss

xcore vmon q0 q1 q2 q3 vr1 vr2 vr3 vr4 vb1 vb2 vb3 vb4 vbp clri byp pdi vdd vss sentad_core

xbias ibias pd clr
+ trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3
+ trim3_0 trim3_1 trim3_2 trim3_3 trim4_0 trim4_1 trim4_2 trim4_3
+ vr1 vr2 vr3 vr4 vb1 vb2 vb3 vb4 vbp clri byp pdi rdy vdd vss sentad_bias
.ends
