`timescale 1ns / 1ps

// VREF of the reference from the sequencer's tap and heater outputs
module vref_model (
    input  logic [15:1] tap,
    input  logic        heat,
    output real         vref,
    output logic        known
);

    // The highest closed switch shorts the most segments, so it sets R2 when several are on.
    always @* begin
        int code;
        code = 0;
        for (int k = 1; k <= 15; k++)
            if (tap[k] === 1'b1)
                code = k;

        known = (^{tap, heat}) !== 1'bx;
        vref = known ? vref_pkg::level(code, heat) : 0.0;
    end

endmodule
