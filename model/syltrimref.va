// syltrimref: VREF of the Brokaw reference against temperature, trim code and heating

`include "constants.vams"
`include "disciplines.vams"

module syltrimref_vref(vref, vss, trim3, trim2, trim1, trim0, heat);
    inout vref, vss;
    input trim3, trim2, trim1, trim0, heat;
    electrical vref, vss, trim3, trim2, trim1, trim0, heat;

    // Q1 base-emitter voltage
    parameter real vg0 = 1.17 from (0:inf);
    parameter real vbe_ref = 0.65 from (0:inf);
    parameter real tref = 25.0 from (-273.15:inf);
    parameter real xti = 3.0;
    parameter real nf = 1.0 from (0:inf);
    parameter real tnf = 0.0;

    // PTAT resistors, the tap switch and the divider
    parameter real r1 = 25.74e3 from (0:inf);
    parameter real rseg = 1.43e3 from (0:inf);
    parameter integer segments = 71 from [16:inf);
    parameter real rswitch = 100.0 from [0:inf);
    parameter real tcswitch = 0.0;
    parameter real tc1 = 170e-6;
    parameter real tc2 = 0.4e-6;
    parameter real k_div = 0.8696 from (0:1];

    // heater and pin levels
    parameter real rise = 15.0 from [0:inf);
    parameter real vth = 0.6;

    real code, t_ambient, t_core, t0, vt, vt0, scale;
    real r1_t, rseg_t, rswitch_t, shorted, r2;
    real nf_t, ic_ratio, vbe1, vb;

    analog begin
        // trim code from the pins, TRIM3 the most significant
        code = 0;
        if (V(trim0, vss) > vth) code = code + 1;
        if (V(trim1, vss) > vth) code = code + 2;
        if (V(trim2, vss) > vth) code = code + 4;
        if (V(trim3, vss) > vth) code = code + 8;

        // the heater warms the pair and R1/R2 only
        t_ambient = $temperature;
        t_core = t_ambient;
        if (V(heat, vss) > vth) t_core = t_ambient + rise;
        t0 = tref + `P_CELSIUS0;
        vt = `P_K * t_core / `P_Q;
        vt0 = `P_K * t0 / `P_Q;

        // R2 of the code: tap k shorts the k lowest segments through its switch
        scale = 1 + tc1 * (t_core - t0) + tc2 * (t_core - t0) * (t_core - t0);
        r1_t = r1 * scale;
        rseg_t = rseg * scale;
        rswitch_t = rswitch * (1 + tcswitch * (t_ambient - t0));
        shorted = 0;
        if (code > 0)
            shorted = code * rseg_t * rswitch_t / (code * rseg_t + rswitch_t);
        r2 = (segments - code) * rseg_t + shorted;

        // VBE1 with the collector current NF VT ln 8 / R1
        nf_t = nf * (1 + tnf * (t_core - t0));
        ic_ratio = (nf_t * vt) / (nf * vt0) / scale;
        vbe1 = vg0 * (1 - t_core / t0) + vbe_ref * t_core / t0
               - xti * vt * ln(t_core / t0) + vt * ln(ic_ratio);

        // Brokaw: VB = VBE1 + 2 (R2 / R1) NF VT ln 8, VREF = VB / k_div
        vb = vbe1 + 2 * (r2 / r1_t) * nf_t * vt * ln(8.0);
        V(vref, vss) <+ vb / k_div;
    end
endmodule
