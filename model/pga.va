// ==============================================================================
// pga.va    Behavioural model of the SG13G2 PGA
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"

module pga(inp, inn, outp, outn, gain0, gain1, gain2, trim0, trim1, trim2, trim3, trim4,
           trim5, vdd, vdd_core, vss);

    inout  inp, inn, outp, outn;
    input  gain0, gain1, gain2, trim0, trim1, trim2, trim3, trim4, trim5, vdd, vdd_core, vss;
    electrical inp, inn, outp, outn, gain0, gain1, gain2, trim0, trim1, trim2, trim3, trim4,
               trim5, vdd, vdd_core, vss;

    // OTA inputs (string taps), pole states and the input noise node
    electrical vgp, vgn, first, second, noise;

    // ------------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------------

    // Feedback network
    parameter real string_ohm         = 36e3  from (0:inf);

    // Gain trim: share of the output at the attenuator, R_T into each virtual ground
    parameter real trim_alpha         = 0.06236 from [0:1);
    parameter real trim_ohm           = 400e3 from (0:inf);

    // OTA with its load
    parameter real dc_gain_db         = 97    from (0:200);
    parameter real gbw_hz             = 20e6  from (0:inf);
    parameter real second_pole_hz     = 50e6  from (0:inf);
    parameter real cubic_per_v2       = 0     from [-1:1];
    parameter real output_cm_offset_v = 0     from [-1:1];

    // OTA noise, referred to its differential input
    parameter real noise_white_nv     = 10    from [0:inf);
    parameter real flicker_corner_hz  = 1e3   from [0:inf);
    parameter real flicker_exponent   = 1     from (0:3);

    real code, gain, r_in, r_fb, dc_gain, white, y, vod, vcm;
    real trim, half_core, ladder_cm, ladder_p, ladder_n;

    analog begin

        // Gain code, 2^k for k = 0 to 4 and gain 1 for codes 5 to 7
        code = (V(gain0, vss) > V(vdd_core, vss) / 2 ? 1 : 0)
             + (V(gain1, vss) > V(vdd_core, vss) / 2 ? 2 : 0)
             + (V(gain2, vss) > V(vdd_core, vss) / 2 ? 4 : 0);
        gain = code < 4.5 ? pow(2, code) : 1;

        // Strings, input part and feedback part, with their thermal noise
        r_in = string_ohm / (1 + gain);
        r_fb = string_ohm - r_in;
        I(inp, vgp)  <+ V(inp, vgp) / r_in;
        I(vgp, outn) <+ V(vgp, outn) / r_fb;
        I(inn, vgn)  <+ V(inn, vgn) / r_in;
        I(vgn, outp) <+ V(vgn, outp) / r_fb;
        I(inp, vgp)  <+ white_noise(4 * `P_K * $temperature / r_in, "string");
        I(vgp, outn) <+ white_noise(4 * `P_K * $temperature / r_fb, "string");
        I(inn, vgn)  <+ white_noise(4 * `P_K * $temperature / r_in, "string");
        I(vgn, outp) <+ white_noise(4 * `P_K * $temperature / r_fb, "string");

        // Trim code, two's complement with trim5 the sign, 0 with vdd_core absent
        half_core = V(vdd_core, vss) / 2;
        trim = (V(trim0, vss) > half_core ? 1 : 0)
             + (V(trim1, vss) > half_core ? 2 : 0)
             + (V(trim2, vss) > half_core ? 4 : 0)
             + (V(trim3, vss) > half_core ? 8 : 0)
             + (V(trim4, vss) > half_core ? 16 : 0)
             - (V(trim5, vss) > half_core ? 32 : 0);

        // Each ladder sits at the output common mode plus or minus vod trim / 64,
        // the attenuator passes trim_alpha of that, and R_T carries it into the
        // virtual ground: a step of trim_alpha r_fb / (32 trim_ohm) of the gain
        ladder_cm = (V(outp, vss) + V(outn, vss)) / 2;
        ladder_p  = ladder_cm + trim_alpha * V(outp, outn) * trim / 64;
        ladder_n  = ladder_cm - trim_alpha * V(outp, outn) * trim / 64;
        I(vgp, vss) <+ (V(vgp, vss) - ladder_p) / trim_ohm;
        I(vgn, vss) <+ (V(vgn, vss) - ladder_n) / trim_ohm;
        I(vgp, vss) <+ white_noise(4 * `P_K * $temperature / trim_ohm, "trim");
        I(vgn, vss) <+ white_noise(4 * `P_K * $temperature / trim_ohm, "trim");

        // Input noise as a voltage across a 1 Ohm node
        white = pow(noise_white_nv * 1e-9, 2);
        I(noise) <+ V(noise);
        I(noise) <+ white_noise(white, "ota_white");
        I(noise) <+ flicker_noise(white * pow(flicker_corner_hz, flicker_exponent),
                                   flicker_exponent, "ota_flicker");

        // Dominant pole, then the second pole, on 1 S nodes in volts
        dc_gain = pow(10, dc_gain_db / 20);
        I(first)  <+ V(first) - dc_gain * (V(vgp, vgn) + V(noise));
        I(first)  <+ dc_gain / (`M_TWO_PI * gbw_hz) * ddt(V(first));
        I(second) <+ V(second) - V(first);
        I(second) <+ ddt(V(second)) / (`M_TWO_PI * second_pole_hz);

        // Output stage, cubic on the differential output
        y   = V(second);
        vod = y + cubic_per_v2 * y * y * y;
        vcm = V(vdd, vss) / 2 + output_cm_offset_v;
        V(outp, vss) <+ vcm + vod / 2;
        V(outn, vss) <+ vcm - vod / 2;

    end

endmodule
