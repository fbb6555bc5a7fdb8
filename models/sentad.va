`include "disciplines.vams"
`include "constants.vams"

// state nodes carry volts on a 1 pF scale, so their currents stay near the circuit's own
`define SCALE 1e-12
`define STATE(node, coupled, rate) I(node) <+ `SCALE * ddt(V(node) - (coupled)) - `SCALE * (rate);

// exponential that turns linear above x = 10, so large overdrives stay solvable
`define SOFT_EXP(x) ((x) < 10.0 ? exp(x) : exp(10.0) * ((x) - 9.0))
`define STEP(x) (0.5 * (1.0 + tanh(x)))

// One detector stage: the gate G and the filter node F, the trim settling of dV and the latch node A.
// w is G - VR, the sense NMOS overdrive; f is F above its rest; a is the latch node in volts.
`define STAGE(w, f, dvs, a, q, t0, t1, t2, t3, k0, share, kf, rate, tau_g, dv, ikeep, irep, ca, n_filter, a_clamp, a_switch) \
    code = 8.0 * `STEP((V(t3, vss) - half) / vlogic) + 4.0 * `STEP((V(t2, vss) - half) / vlogic) \
        + 2.0 * `STEP((V(t1, vss) - half) / vlogic) + `STEP((V(t0, vss) - half) / vlogic); \
    `STATE(dvs, 0.0, (dv * (trim_offset + code) / (trim_offset + 8.0) - V(dvs)) / tau_trim) \
    diode = rate * (`SOFT_EXP(V(f) / (n_filter * $vt)) - 1.0); \
    `STATE(f, kf * V(vmon, vss), -armed * diode - pdl * (V(f) + f_pd) / tau_pd) \
    `STATE(w, k0 * V(vmon, vss), -armed * (k0 * share / kf) * diode - armed * (V(w) + V(dvs)) / tau_g \
        - bypass * (V(w) + V(dvs)) - pdl * (V(w) + vr_rest) / tau_pd) \
    drain = tanh(V(a) / 0.05); \
    sense = irep * `SOFT_EXP(V(w) / nvt_sense) * drain; \
    clamp = ikeep * `SOFT_EXP((V(a) - a_clamp) / v_clamp); \
    set = (1.0 - clear) * `STEP((a_switch - V(a)) / v_switch); \
    `STATE(a, 0.0, (ikeep - sense - clamp - latch_gain * ikeep * set * drain) / ca + clear * (a_clamp - V(a)) / tau_clear) \
    I(q, vss) <+ (V(q, vss) - vdd_v * set) / rout;

module sentad_model(vmon, ibias, pd, clr,
                    trim1_0, trim1_1, trim1_2, trim1_3, trim2_0, trim2_1, trim2_2, trim2_3,
                    trim3_0, trim3_1, trim3_2, trim3_3, trim4_0, trim4_1, trim4_2, trim4_3,
                    q0, q1, q2, q3, rdy, vdd, vss);

inout vmon, ibias, pd, clr;
inout trim1_0, trim1_1, trim1_2, trim1_3, trim2_0, trim2_1, trim2_2, trim2_3;
inout trim3_0, trim3_1, trim3_2, trim3_3, trim4_0, trim4_1, trim4_2, trim4_3;
inout q0, q1, q2, q3, rdy, vdd, vss;
electrical vmon, ibias, pd, clr;
electrical trim1_0, trim1_1, trim1_2, trim1_3, trim2_0, trim2_1, trim2_2, trim2_3;
electrical trim3_0, trim3_1, trim3_2, trim3_3, trim4_0, trim4_1, trim4_2, trim4_3;
electrical q0, q1, q2, q3, rdy, vdd, vss;

// timers, then per stage: overdrive, filter, settled dV, latch node
electrical wake_timer, hold_timer;
electrical w1, f1, dvs1, a1;
electrical w2, f2, dvs2, a2;
electrical w3, f3, dvs3, a3;
electrical w4, f4, dvs4, a4;

// coupling Cc / (Cc + Cdiv + C_G)
parameter real k0_1 = 0.857 from (0:1];
parameter real k0_2 = 0.583 from (0:1];
parameter real k0_3 = 0.385 from (0:1];
parameter real k0_4 = 0.254 from (0:1];

// total filter steal as a share of the coupled charge, N Cf / Cc
parameter real share_1 = 0.065 from [0:1);
parameter real share_2 = 0.22 from [0:1);
parameter real share_3 = 0.26 from [0:1);
parameter real share_4 = 0.26 from [0:1);

// coupling of VMON onto the filter node
parameter real kf_1 = 0.466 from (0:1];
parameter real kf_2 = 0.636 from (0:1];
parameter real kf_3 = 0.39 from (0:1];
parameter real kf_4 = 0.39 from (0:1];

// filter bias over the filter node capacitance, I_F / C_F (V/s)
parameter real rate_1 = 0.52e6 from (0:inf);
parameter real rate_2 = 0.355e6 from (0:inf);
parameter real rate_3 = 0.436e6 from (0:inf);
parameter real rate_4 = 0.436e6 from (0:inf);

parameter real tau_g_1 = 237e-9 from (0:inf);
parameter real tau_g_2 = 237e-9 from (0:inf);
parameter real tau_g_3 = 237e-9 from (0:inf);
parameter real tau_g_4 = 237e-9 from (0:inf);

// rest drop VR - VB at code 8
parameter real dv_1 = 0.134 from (0:inf);
parameter real dv_2 = 0.134 from (0:inf);
parameter real dv_3 = 0.134 from (0:inf);
parameter real dv_4 = 0.134 from (0:inf);

// trip law: keeper current, sense current at G = VR, latch node capacitance
parameter real ikeep_1 = 500e-9 from (0:inf);
parameter real ikeep_2 = 500e-9 from (0:inf);
parameter real ikeep_3 = 500e-9 from (0:inf);
parameter real ikeep_4 = 500e-9 from (0:inf);
parameter real irep_1 = 500e-9 from (0:inf);
parameter real irep_2 = 500e-9 from (0:inf);
parameter real irep_3 = 500e-9 from (0:inf);
parameter real irep_4 = 500e-9 from (0:inf);
parameter real ca_1 = 58e-15 from (0:inf);
parameter real ca_2 = 58e-15 from (0:inf);
parameter real ca_3 = 58e-15 from (0:inf);
parameter real ca_4 = 58e-15 from (0:inf);

// subthreshold slope factors of the sense NMOS and of each filter diode
parameter real n_sense = 1.5 from (0:inf);
parameter real n_filter_1 = 1.65 from (0:inf);
parameter real n_filter_2 = 1.65 from (0:inf);
parameter real n_filter_3 = 1.65 from (0:inf);
parameter real n_filter_4 = 1.65 from (0:inf);

// latch node: rest at the clamp, the level where regeneration starts, feedback strength
parameter real a_clamp_1 = 1.1 from (0:inf);
parameter real a_clamp_2 = 1.1 from (0:inf);
parameter real a_clamp_3 = 1.1 from (0:inf);
parameter real a_clamp_4 = 1.1 from (0:inf);
parameter real v_clamp = 0.03 from (0:inf);
parameter real a_switch_1 = 0.51 from (0:inf);
parameter real a_switch_2 = 0.51 from (0:inf);
parameter real a_switch_3 = 0.51 from (0:inf);
parameter real a_switch_4 = 0.51 from (0:inf);
parameter real v_switch = 0.02 from (0:inf);
parameter real latch_gain = 50 from (1:inf);
parameter real tau_clear = 5e-9 from (0:inf);

// Fixed part of dV in code units. The DAC's own is 2, for I_sh = (2 + code) x 100 nA, but the
// latch's overdrive adds a near constant part to every threshold here, so 0.6 makes a threshold
// follow K (2.75 + code) at tt as the transistors' do.
parameter real trim_offset = 0.6 from [0:inf);
parameter real tau_trim = 150e-9 from (0:inf);

// wake interval after PD falls and clear hold after CLR falls
parameter real t_wake = 500e-9 from (0:inf);
parameter real t_hold = 110e-9 from (0:inf);
parameter real tau_bypass = 150e-9 from (0:inf);
parameter real tau_wake_bypass = 30e-9 from (0:inf);
parameter real tau_pd = 10e-9 from (0:inf);
parameter real tau_reset = 5e-9 from (0:inf);
parameter real vr_rest = 0.678 from [0:inf);
parameter real f_pd = 0.45 from [0:inf);

// pins
parameter real vlogic = 0.05 from (0:inf);
parameter real rout = 1e3 from (0:inf);
parameter real v_ibias = 0.6;
parameter real i_ibias = 1e-6 from (0:inf);
parameter real v_ibias_slope = 0.05 from (0:inf);
parameter real r_hold = 10e3 from (0:inf);
parameter real i_armed = 12e-6 from [0:inf);
parameter real i_pd = 13e-9 from [0:inf);
parameter real c_vmon = 1.2e-12 from [0:inf);

real vdd_v, half, pdl, clrl, tau_w, tau_h, wake, wake_bypass, hold, clear, armed, bypass;
real nvt_sense, code, diode, drain, sense, clamp, set;

analog begin
    vdd_v = V(vdd, vss);
    half = 0.5 * vdd_v;
    pdl = `STEP((V(pd, vss) - half) / vlogic);
    clrl = `STEP((V(clr, vss) - half) / vlogic);
    nvt_sense = n_sense * $vt;

    // timers charge towards 1 and cross 0.5 after t_wake and t_hold
    tau_w = t_wake / ln(2.0);
    tau_h = t_hold / ln(2.0);
    `STATE(wake_timer, 0.0, (1.0 - pdl) * (1.0 - V(wake_timer)) / tau_w - pdl * V(wake_timer) / tau_reset)
    `STATE(hold_timer, 0.0, (1.0 - clrl) * (1.0 - V(hold_timer)) / tau_h - clrl * V(hold_timer) / tau_reset)
    wake = `STEP((0.5 - V(wake_timer)) / 0.005);
    // the bypass opens t_hold before the wake interval ends, as it does after CLR
    wake_bypass = `STEP((1.0 - pow(2.0, -(t_wake - t_hold) / t_wake) - V(wake_timer)) / 0.005);
    hold = `STEP((0.5 - V(hold_timer)) / 0.005);
    clear = 1.0 - (1.0 - pdl) * (1.0 - wake) * (1.0 - clrl) * (1.0 - hold);
    armed = 1.0 - pdl;
    bypass = armed * (clrl / tau_bypass + wake_bypass / tau_wake_bypass);

    `STAGE(w1, f1, dvs1, a1, q0, trim1_0, trim1_1, trim1_2, trim1_3, k0_1, share_1, kf_1, rate_1, tau_g_1, dv_1, ikeep_1, irep_1, ca_1,
        n_filter_1, a_clamp_1, a_switch_1)
    `STAGE(w2, f2, dvs2, a2, q1, trim2_0, trim2_1, trim2_2, trim2_3, k0_2, share_2, kf_2, rate_2, tau_g_2, dv_2, ikeep_2, irep_2, ca_2,
        n_filter_2, a_clamp_2, a_switch_2)
    `STAGE(w3, f3, dvs3, a3, q2, trim3_0, trim3_1, trim3_2, trim3_3, k0_3, share_3, kf_3, rate_3, tau_g_3, dv_3, ikeep_3, irep_3, ca_3,
        n_filter_3, a_clamp_3, a_switch_3)
    `STAGE(w4, f4, dvs4, a4, q3, trim4_0, trim4_1, trim4_2, trim4_3, k0_4, share_4, kf_4, rate_4, tau_g_4, dv_4, ikeep_4, irep_4, ca_4,
        n_filter_4, a_clamp_4, a_switch_4)

    I(rdy, vss) <+ (V(rdy, vss) - vdd_v * (1.0 - clear)) / rout;

    // IBIAS input diode, and the pin held at VDD in power-down
    I(ibias, vss) <+ armed * i_ibias * `SOFT_EXP((V(ibias, vss) - v_ibias) / v_ibias_slope) + 1e-12 * V(ibias, vss);
    I(ibias, vdd) <+ pdl * V(ibias, vdd) / r_hold;

    I(vdd, vss) <+ armed * i_armed + pdl * i_pd;
    I(vmon, vss) <+ c_vmon * ddt(V(vmon, vss));
end

endmodule
