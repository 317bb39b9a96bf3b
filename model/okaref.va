// ----------------------------------------------------------------------------
// okaref.va: behavioural model of the Okaref DAC
// ----------------------------------------------------------------------------
// Each output is a Thevenin source behind its output resistance:
//
//   v(outp) = rl_p (IL + ratio_p IH) F    behind rout_p
//   v(outn) = rl_n (IL' + ratio_n IH') F  behind rout_n
//
// where IL and IH are the currents of the selected lower and upper groups,
// IL' and IH' those of the complementary selection, and
//
//   F = (1 + a1 dT + a2 dT^2) (1 + s1 dV) FS(i, j) / FS(8, 16)
//
// with dT and dV taken from 27 C and 3.3 V. FS is the trim procedure's
// circuit model of full scale against the trim codes i and j,
// C + A P(i, j) + B / R(j). With every parameter at its default the outputs
// are code x 0.5 mV and (1023 - code) x 0.5 mV behind 2.5 kOhm at 27 C,
// 3.3 V and the middle trim codes.
//
// Logic inputs are read through a smooth switch, with no events, since
// OpenVAF compiles cross, timer and transition but gets them wrong.

`include "constants.vams"
`include "disciplines.vams"

`define SWITCH(pin) (0.5 * (1 + tanh((V(pin, vss) - half) / width)))

module okaref_model(vdd, vddd, vss,
                    code0, code1, code2, code3, code4, code5, code6, code7, code8, code9,
                    trim_r0_0, trim_r0_1, trim_r0_2, trim_r0_3,
                    trim_r12_0, trim_r12_1, trim_r12_2, trim_r12_3, trim_r12_4,
                    outp, outn);

    inout vdd, vddd, vss;
    input code0, code1, code2, code3, code4, code5, code6, code7, code8, code9;
    input trim_r0_0, trim_r0_1, trim_r0_2, trim_r0_3;
    input trim_r12_0, trim_r12_1, trim_r12_2, trim_r12_3, trim_r12_4;
    output outp, outn;
    electrical vdd, vddd, vss;
    electrical code0, code1, code2, code3, code4, code5, code6, code7, code8, code9;
    electrical trim_r0_0, trim_r0_1, trim_r0_2, trim_r0_3;
    electrical trim_r12_0, trim_r12_1, trim_r12_2, trim_r12_3, trim_r12_4;
    electrical outp, outn;

    // ------------------------------------------------------------------------
    // Group currents at 27 C and 3.3 V
    // ------------------------------------------------------------------------
    parameter real i_lo0 = 6.4e-6    from (0:inf);
    parameter real i_lo1 = 12.8e-6   from (0:inf);
    parameter real i_lo2 = 25.6e-6   from (0:inf);
    parameter real i_lo3 = 51.2e-6   from (0:inf);
    parameter real i_lo4 = 102.4e-6  from (0:inf);
    parameter real i_hi0 = 6.4e-6    from (0:inf);
    parameter real i_hi1 = 12.8e-6   from (0:inf);
    parameter real i_hi2 = 25.6e-6   from (0:inf);
    parameter real i_hi3 = 51.2e-6   from (0:inf);
    parameter real i_hi4 = 102.4e-6  from (0:inf);

    // ------------------------------------------------------------------------
    // Networks and outputs
    // ------------------------------------------------------------------------
    parameter real rl_p    = 78.125  from (0:inf);
    parameter real ratio_p = 32      from (0:inf);
    parameter real rout_p  = 2500    from (0:inf);
    parameter real rl_n    = 78.125  from (0:inf);
    parameter real ratio_n = 32      from (0:inf);
    parameter real rout_n  = 2500    from (0:inf);

    // ------------------------------------------------------------------------
    // Full scale against temperature, supply and trim codes
    // ------------------------------------------------------------------------
    parameter real a1 = 0;            // 1/C
    parameter real a2 = 0;            // 1/C^2
    parameter real s1 = 0;            // 1/V
    parameter real tnom_c  = 27;
    parameter real vdd_nom = 3.3;
    // C, A and B (mV, rppd segments) of the typical part, from the model bench at tt
    parameter real trim_c = -0.246352;
    parameter real trim_a =  2820.69;
    parameter real trim_b =  34516.3;

    // logic switch width against vddd / 2
    parameter real width = 0.02      from (0:inf);

    // trim network in rppd segments, as in the trim procedure
    localparam real r0_base   = 13 + 1.0 / 3;
    localparam real r0_step   = 1.0 / 3;
    localparam real r0_above  = 5.0;
    localparam real r1_base   = 97.0;
    localparam real r1_step   = 0.5;
    localparam real switch_r  = 0.0148;
    localparam real emitters  = 8;

    real half;
    real lo0, lo1, lo2, lo3, lo4, hi0, hi1, hi2, hi3, hi4;
    real il, ih, il_bar, ih_bar;
    real code_r0, code_r12, closed;
    real r, k, ptat, trim_fs;
    real r_mid, k_mid, ptat_mid, trim_mid;
    real dt, factor;

    analog begin
        half = V(vddd, vss) / 2;

        // code bits
        lo0 = `SWITCH(code0);
        lo1 = `SWITCH(code1);
        lo2 = `SWITCH(code2);
        lo3 = `SWITCH(code3);
        lo4 = `SWITCH(code4);
        hi0 = `SWITCH(code5);
        hi1 = `SWITCH(code6);
        hi2 = `SWITCH(code7);
        hi3 = `SWITCH(code8);
        hi4 = `SWITCH(code9);

        // selected groups
        il = i_lo0 * lo0 + i_lo1 * lo1 + i_lo2 * lo2 + i_lo3 * lo3 + i_lo4 * lo4;
        ih = i_hi0 * hi0 + i_hi1 * hi1 + i_hi2 * hi2 + i_hi3 * hi3 + i_hi4 * hi4;
        il_bar = i_lo0 * (1 - lo0) + i_lo1 * (1 - lo1) + i_lo2 * (1 - lo2)
               + i_lo3 * (1 - lo3) + i_lo4 * (1 - lo4);
        ih_bar = i_hi0 * (1 - hi0) + i_hi1 * (1 - hi1) + i_hi2 * (1 - hi2)
               + i_hi3 * (1 - hi3) + i_hi4 * (1 - hi4);

        // trim codes
        code_r0 = `SWITCH(trim_r0_0) + 2 * `SWITCH(trim_r0_1)
                + 4 * `SWITCH(trim_r0_2) + 8 * `SWITCH(trim_r0_3);
        code_r12 = `SWITCH(trim_r12_0) + 2 * `SWITCH(trim_r12_1) + 4 * `SWITCH(trim_r12_2)
                 + 8 * `SWITCH(trim_r12_3) + 16 * `SWITCH(trim_r12_4);
        closed = `SWITCH(trim_r12_0) + `SWITCH(trim_r12_1) + `SWITCH(trim_r12_2)
               + `SWITCH(trim_r12_3) + `SWITCH(trim_r12_4);

        // trim model at the middle codes, 8 and 16 (one closed switch)
        r_mid = r1_base + r1_step * 15 + switch_r;
        k_mid = 1 + (r0_above - r0_step * 8) / r_mid;
        ptat_mid = k_mid * ln(emitters * k_mid) / ln(emitters) / (r0_base + r0_step * 8);
        trim_mid = trim_c + trim_a * ptat_mid + trim_b / r_mid;

        // trim model at the applied codes
        r = r1_base + r1_step * (31 - code_r12) + switch_r * closed;
        k = 1 + (r0_above - r0_step * code_r0) / r;
        ptat = k * ln(emitters * k) / ln(emitters) / (r0_base + r0_step * code_r0);
        trim_fs = trim_c + trim_a * (ptat + ln(ptat / ptat_mid) / ln(emitters) / r) + trim_b / r;

        // full-scale factor
        dt = $temperature - (tnom_c + `P_CELSIUS0);
        factor = (1 + a1 * dt + a2 * dt * dt) * (1 + s1 * (V(vdd, vss) - vdd_nom)) * trim_fs / trim_mid;

        // outputs
        I(outp, vss) <+ (V(outp, vss) - rl_p * (il + ratio_p * ih) * factor) / rout_p;
        I(outn, vss) <+ (V(outn, vss) - rl_n * (il_bar + ratio_n * ih_bar) * factor) / rout_n;
    end

endmodule
