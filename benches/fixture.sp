.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

.param code1=8 code2=8 code3=8 code4=8
.param code_alt=0 t_alt=1 t_back=2

xdut vmon ibias pd clr
+ trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3
+ trim3_0 trim3_1 trim3_2 trim3_3 trim4_0 trim4_1 trim4_2 trim4_3
+ q0 q1 q2 q3 rdy vdd vss sentad

vdd vdd 0 {vdd}
vss vss 0 0

* bias reference
vref ref_supply 0 {vdd}
iref ref_gate 0 1u
xrefin ref_gate ref_gate ref_supply ref_supply sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefout ref_out ref_gate ref_supply ref_supply sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
viref ref_out ibias 0

* source impedances
rvmon vmon_drive vmon 50
rclr clr_drive clr 1k
rpd pd_drive pd 1k

* output loads
cq0 q0 0 50f
cq1 q1 0 50f
cq2 q2 0 50f
cq3 q3 0 50f
crdy rdy 0 50f

* trim pins
.subckt bench_trim_bit pin code=8 code_alt=0 k=0 t_alt=1 t_back=2 vdd=1.8
vdrive drive 0 pwl(0 {vdd*bit(code, k)} {t_alt} {vdd*bit(code, k)} {t_alt+1n} {vdd*bit(code_alt, k)}
+ {t_back} {vdd*bit(code_alt, k)} {t_back+1n} {vdd*bit(code, k)})
rdrive drive pin 1k
.ends

xtrim1_0 trim1_0 bench_trim_bit code={code1} code_alt={code_alt} k=0 t_alt={t_alt} t_back={t_back} vdd={vdd}
xtrim1_1 trim1_1 bench_trim_bit code={code1} code_alt={code_alt} k=1 t_alt={t_alt} t_back={t_back} vdd={vdd}
xtrim1_2 trim1_2 bench_trim_bit code={code1} code_alt={code_alt} k=2 t_alt={t_alt} t_back={t_back} vdd={vdd}
xtrim1_3 trim1_3 bench_trim_bit code={code1} code_alt={code_alt} k=3 t_alt={t_alt} t_back={t_back} vdd={vdd}

xtrim2_0 trim2_0 bench_trim_bit code={code2} code_alt={code_alt} k=0 t_alt={t_alt} t_back={t_back} vdd={vdd}
xtrim2_1 trim2_1 bench_trim_bit code={code2} code_alt={code_alt} k=1 t_alt={t_alt} t_back={t_back} vdd={vdd}
xtrim2_2 trim2_2 bench_trim_bit code={code2} code_alt={code_alt} k=2 t_alt={t_alt} t_back={t_back} vdd={vdd}
xtrim2_3 trim2_3 bench_trim_bit code={code2} code_alt={code_alt} k=3 t_alt={t_alt} t_back={t_back} vdd={vdd}

xtrim3_0 trim3_0 bench_trim_bit code={code3} code_alt={code_alt} k=0 t_alt={t_alt} t_back={t_back} vdd={vdd}
xtrim3_1 trim3_1 bench_trim_bit code={code3} code_alt={code_alt} k=1 t_alt={t_alt} t_back={t_back} vdd={vdd}
xtrim3_2 trim3_2 bench_trim_bit code={code3} code_alt={code_alt} k=2 t_alt={t_alt} t_back={t_back} vdd={vdd}
xtrim3_3 trim3_3 bench_trim_bit code={code3} code_alt={code_alt} k=3 t_alt={t_alt} t_back={t_back} vdd={vdd}

xtrim4_0 trim4_0 bench_trim_bit code={code4} code_alt={code_alt} k=0 t_alt={t_alt} t_back={t_back} vdd={vdd}
xtrim4_1 trim4_1 bench_trim_bit code={code4} code_alt={code_alt} k=1 t_alt={t_alt} t_back={t_back} vdd={vdd}
xtrim4_2 trim4_2 bench_trim_bit code={code4} code_alt={code_alt} k=2 t_alt={t_alt} t_back={t_back} vdd={vdd}
xtrim4_3 trim4_3 bench_trim_bit code={code4} code_alt={code_alt} k=3 t_alt={t_alt} t_back={t_back} vdd={vdd}
