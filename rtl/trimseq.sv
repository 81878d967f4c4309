`timescale 1ns / 1ps

// Trim tap sequencer for syltrimref. In normal mode the 4-bit TRIM code is
// decoded one-hot onto TAP[15:1] and the heater stays off. Raising TEST starts
// a tester-stepped walk through codes 0 to 15 with the heater off and then on,
// one step per rising TCLK edge, after which the block falls back to normal
// mode until TEST or RSTN is released.
module trimseq (
    input  logic        TCLK,
    input  logic        RSTN,
    input  logic        TEST,
    input  logic [3:0]  TRIM,
    output logic [15:1] TAP,
    output logic        HEAT
);

    function automatic logic [15:1] one_hot(input logic [3:0] code);
        for (int k = 1; k <= 15; k++)
            one_hot[k] = (code == 4'(k));
    endfunction

    // Step 32 is the finished state, held until TEST or RSTN falls
    localparam logic [5:0] LastStep = 6'd32;

    logic        clear_n;
    logic [5:0]  step;
    logic [5:0]  next_step;
    logic [15:1] step_tap;
    logic        step_heat;
    logic        finished;

    // TEST low clears the sequence without a clock. The release of this clear
    // is not synchronised to TCLK, so the tester must not raise TCLK within a
    // recovery time of TEST rising.
    assign clear_n = RSTN & TEST;

    assign finished  = step[5];
    assign next_step = (step == LastStep) ? step : step + 6'd1;

    // Step register and registered outputs
    always_ff @(posedge TCLK or negedge clear_n) begin
        if (!clear_n) begin
            step      <= '0;
            step_tap  <= '0;
            step_heat <= 1'b0;
        end else begin
            step      <= next_step;
            step_tap  <= one_hot(next_step[3:0]);
            step_heat <= next_step[4] & ~next_step[5];
        end
    end

    // Output select
    assign TAP  = (clear_n && !finished) ? step_tap : one_hot(TRIM);
    assign HEAT = step_heat;

endmodule
