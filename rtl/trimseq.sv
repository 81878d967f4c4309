`timescale 1ns / 1ps

// Trim tap sequencer for syltrimref. In normal mode the 4-bit TRIM code is decoded one-hot onto
// TAP[15:1] with the heater and its steering off, and TEST high starts one of two test sequences
// that both end back on the TRIM code until TEST or RSTN falls. With LOCKIN low the tester steps
// codes 0 to 15 with the heater off and then on, one step per rising TCLK edge. With LOCKIN high
// TCLK runs free, and the heater is steered as a square wave at TCLK / PeriodCycles through a
// warm-up at code 0 and then 2 PairsPerCode periods at each code, the first half of them near
// then dump and the second half dump then near, so that a linear drift cancels.
module trimseq #(
    parameter int PeriodCycles = 1000,  // 1 kHz from a 1 MHz TCLK
    parameter int PairsPerCode = 250,   // 0.5 s a code
    parameter int WarmupPairs  = 2000   // 4 s
) (
    input  logic        TCLK,
    input  logic        RSTN,
    input  logic        TEST,
    input  logic        LOCKIN,
    input  logic [3:0]  TRIM,
    output logic [15:1] TAP,
    output logic        HEAT,
    output logic        STEN,
    output logic        STEER
);

    function automatic logic [15:1] one_hot(input logic [3:0] code);
        for (int k = 1; k <= 15; k++)
            one_hot[k] = (code == 4'(k));
    endfunction

    // TEST, and LOCKIN between the two sequences, clear without a clock. The release of these
    // clears is not synchronised to TCLK, so the tester must not raise TCLK within a recovery
    // time of TEST or LOCKIN changing. The ~RSTN term is redundant logic, RSTN & TEST & ~LOCKIN
    // and RSTN & TEST & LOCKIN on silicon, but with it RSTN falling from unknown makes each clear
    // fall in simulation whatever TEST and LOCKIN are, so that a reset with TEST low from time
    // zero still clears the flip-flops.
    logic step_clear_n;
    logic lockin_clear_n;

    assign step_clear_n   = RSTN & (TEST & ~LOCKIN | ~RSTN);
    assign lockin_clear_n = RSTN & (TEST & LOCKIN | ~RSTN);

    // Stepped mode

    // Step 32 is the finished state, held until TEST or RSTN falls
    localparam logic [5:0] LastStep = 6'd32;

    logic [5:0]  step;
    logic [5:0]  next_step;
    logic [15:1] step_tap;
    logic        step_heat;
    logic        finished;

    assign finished  = step[5];
    assign next_step = (step == LastStep) ? step : step + 6'd1;

    // Step register and registered outputs
    always_ff @(posedge TCLK or negedge step_clear_n) begin
        if (!step_clear_n) begin
            step      <= '0;
            step_tap  <= '0;
            step_heat <= 1'b0;
        end else begin
            step      <= next_step;
            step_tap  <= one_hot(next_step[3:0]);
            step_heat <= next_step[4] & ~next_step[5];
        end
    end

    // Lock-in mode

    localparam int HalfCycles = PeriodCycles / 2;
    localparam int MostPairs  = (WarmupPairs > PairsPerCode) ? WarmupPairs : PairsPerCode;
    localparam int CycleBits  = (HalfCycles > 1) ? $clog2(HalfCycles) : 1;
    localparam int PairBits   = (MostPairs > 1) ? $clog2(MostPairs) : 1;

    if (PeriodCycles < 2 || PeriodCycles % 2 != 0 || PairsPerCode < 1 || WarmupPairs < 1)
    begin : bad_parameters
        $error("trimseq needs an even PeriodCycles of at least 2 and at least one pair a phase");
    end

    typedef enum logic [1:0] {WarmUp, Codes, Done} phase_t;

    phase_t                phase;
    logic [3:0]            code;
    logic [PairBits-1:0]   pair;
    logic [1:0]            half;
    logic [CycleBits-1:0]  cycle;
    logic [PairBits-1:0]   last_pair;
    logic                  half_end;
    logic                  pair_end;
    logic                  phase_end;
    logic [15:1]           lockin_tap;
    logic                  lockin_done;
    logic                  steering;
    logic                  near;
    logic                  reversed;

    assign last_pair = (phase == WarmUp) ? PairBits'(WarmupPairs - 1) : PairBits'(PairsPerCode - 1);
    assign half_end  = (cycle == CycleBits'(HalfCycles - 1));
    assign pair_end  = half_end && (half == 2'd3);
    assign phase_end = pair_end && (pair == last_pair);
    assign reversed  = ({pair, half[1]} >= (PairBits + 1)'(PairsPerCode));

    // Cycle, half, pair and code counters
    always_ff @(posedge TCLK or negedge lockin_clear_n) begin
        if (!lockin_clear_n) begin
            phase <= WarmUp;
            code  <= '0;
            pair  <= '0;
            half  <= '0;
            cycle <= '0;
        end else if (phase != Done) begin
            cycle <= half_end ? '0 : cycle + 1'b1;
            if (half_end)
                half <= half + 2'd1;
            if (pair_end)
                pair <= (pair == last_pair) ? '0 : pair + 1'b1;
            if (phase_end) begin
                if (phase == WarmUp)
                    phase <= Codes;
                else if (code == 4'd15)
                    phase <= Done;
                else
                    code <= code + 4'd1;
            end
        end
    end

    // The outputs are registered from the counters, one TCLK behind them. The first half period
    // then starts at the first edge after the clear and lasts exactly HalfCycles, and STEER
    // comes from a flip-flop because every glitch on it would kick VREF.
    always_ff @(posedge TCLK or negedge lockin_clear_n) begin
        if (!lockin_clear_n) begin
            steering    <= 1'b0;
            near        <= 1'b0;
            lockin_tap  <= '0;
            lockin_done <= 1'b0;
        end else begin
            steering    <= (phase != Done);
            near        <= (phase == WarmUp) ? !half[0] : (phase == Codes) && (half[0] == reversed);
            lockin_tap  <= one_hot(code);
            lockin_done <= (phase == Done);
        end
    end

    // Output select. HEAT, STEN and STEER are gated with their clears, which is the flip-flops'
    // own function on silicon, so they read 0 whenever a clear is held, also in simulation before
    // a clear has fallen. lockin_clear_n is static through the lock-in sequence, so STEER stays
    // glitch-free.
    assign TAP   = (step_clear_n && !finished)     ? step_tap
                 : (lockin_clear_n && !lockin_done) ? lockin_tap
                 : one_hot(TRIM);
    assign HEAT  = step_clear_n & step_heat;
    assign STEN  = lockin_clear_n & steering;
    assign STEER = lockin_clear_n & near;

endmodule
