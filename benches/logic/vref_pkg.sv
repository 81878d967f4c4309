`timescale 1ns / 1ps

// Brokaw reference as a real-valued function of trim code and heater state
package vref_pkg;

    `include "vref_params.svh"

    localparam real BoltzmannOverCharge = 8.617333262e-5;

    function automatic real pair_vbe(input real kelvin);
        real thermal_voltage, rise, current_ratio;
        thermal_voltage = BoltzmannOverCharge * kelvin;
        rise = kelvin - ReferenceK;

        // R1 sets the PTAT current, so its TC reaches VBE
        current_ratio = (kelvin / ReferenceK) / (1.0 + ResistorTc1 * rise + ResistorTc2 * rise * rise);

        return GapV - (GapV - VbeAtReference) * kelvin / ReferenceK
               - IsExponent * thermal_voltage * $ln(kelvin / ReferenceK)
               + thermal_voltage * $ln(current_ratio);
    endfunction

    function automatic real level(input int code, input bit heated);
        real kelvin, ratio;
        kelvin = AmbientC + 273.15 + (heated ? HeaterRiseK : 0.0);
        ratio = RatioCode0 - code * RatioStep;
        return (pair_vbe(kelvin) + 2.0 * ratio * BoltzmannOverCharge * kelvin * $ln(8.0)) / DividerRatio
               + (heated ? HeaterCouplingV : 0.0);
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
