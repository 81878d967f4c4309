`timescale 1ns / 1ps

// Brokaw reference as a real-valued function of trim code and heater state
package vref_pkg;

    // fitted at tt by the Verilog-A model's bench, written by make model
    `include "syltrimref_params.svh"

    localparam real AmbientC = 25.0;
    localparam real BoltzmannOverCharge = 8.617333262e-5;
    localparam real Celsius = 273.15;

    // the same equations as syltrimref.model.vref
    function automatic real level(input int code, input bit heated);
        real ambient, core, t0, vt, vt0, scale, r1, segment, switch_r, shorted, r2, nf, vbe1;
        ambient = AmbientC + Celsius;
        core = ambient + (heated ? SYLTRIMREF_RISE : 0.0);
        t0 = SYLTRIMREF_TREF + Celsius;
        vt = BoltzmannOverCharge * core;
        vt0 = BoltzmannOverCharge * t0;

        // R2 of the code, the tap switch unheated
        scale = 1.0 + SYLTRIMREF_TC1 * (core - t0) + SYLTRIMREF_TC2 * (core - t0) ** 2;
        r1 = SYLTRIMREF_R1 * scale;
        segment = SYLTRIMREF_RSEG * scale;
        switch_r = SYLTRIMREF_RSWITCH * (1.0 + SYLTRIMREF_TCSWITCH * (ambient - t0));
        shorted = (code > 0) ? code * segment * switch_r / (code * segment + switch_r) : 0.0;
        r2 = (SYLTRIMREF_SEGMENTS - code) * segment + shorted;

        nf = SYLTRIMREF_NF * (1.0 + SYLTRIMREF_TNF * (core - t0));
        vbe1 = SYLTRIMREF_VG0 * (1.0 - core / t0) + SYLTRIMREF_VBE_REF * core / t0
               - SYLTRIMREF_XTI * vt * $ln(core / t0) + vt * $ln((nf * vt) / (SYLTRIMREF_NF * vt0) / scale);
        return (vbe1 + 2.0 * (r2 / r1) * nf * vt * $ln(8.0)) / SYLTRIMREF_K_DIV;
    endfunction

    function automatic real heating_difference(input int code);
        return level(code, 1'b1) - level(code, 1'b0);
    endfunction

    // Code whose heating difference is nearest zero, the lower one on a tie
    function automatic int best_code();
        int best;
        best = 0;
        for (int code = 1; code < 16; code++)
            if ($abs(heating_difference(code)) < $abs(heating_difference(best)))
                best = code;
        return best;
    endfunction

endpackage
