`timescale 1ns / 1ps

// Lock-in sequence of trimseq, every TCLK cycle against the expected order of half periods
module lockin_tb #(
    parameter int PeriodCycles = 6,
    parameter int PairsPerCode = 3,
    parameter int WarmupPairs  = 5,
    parameter int ClockNs      = 1000
);

    localparam time PowerUp   = 100ns;
    localparam time ResetHold = 5us;
    localparam time Recovery  = 2us;
    localparam time Glitch    = 1ns;
    localparam logic [3:0] TrimCode  = 4'd10;
    localparam logic [3:0] TrimLater = 4'd5;

    localparam int FinishedHalves = 8;

    `include "tester.svh"

    int halves = 0;

    // Expected order, from tester.svh; the finished state shows TRIM with the steering off
    function automatic string half_name(input int h);
        if (h < WarmupHalves)
            return $sformatf("warm-up half %0d", h);
        if (h < Halves)
            return $sformatf("code %0d half %0d", half_code(h), (h - WarmupHalves) % CodeHalves);
        return $sformatf("finished, half %0d", h - Halves);
    endfunction

    task automatic expected_half(input int h, output logic [15:1] taps, output logic steering,
                                 output logic near);
        if (h < Halves) begin
            taps = one_hot(half_code(h));
            steering = 1'b1;
            near = half_near(h);
        end else begin
            taps = one_hot(trim);
            steering = 1'b0;
            near = 1'b0;
        end
    endtask

    function automatic logic outputs_match(input logic [15:1] taps, input logic steering,
                                           input logic near);
        return tap === taps && heat === 1'b0 && sten === steering && steer === near;
    endfunction

    task automatic report(input string where, input logic [15:1] taps, input logic steering,
                          input logic near);
        failures++;
        $display("FAIL: %s: TAP %b HEAT %b STEN %b STEER %b, expected TAP %b HEAT 0 STEN %b STEER %b",
                 where, tap, heat, sten, steer, taps, steering, near);
    endtask

    task automatic expect_outputs(input string where, input logic [15:1] taps, input logic steering,
                                  input logic near);
        if (!outputs_match(taps, steering, near))
            report(where, taps, steering, near);
    endtask

    // One TCLK cycle, outputs read at its falling edge
    task automatic clock_cycle();
        tclk = 1'b1;
        #(ClockNs / 2.0) tclk = 1'b0;
        #(ClockNs / 2.0);
    endtask

    // Every cycle of half h, counted once as a failure however many of its cycles miss
    task automatic check_half(input int h);
        logic [15:1] taps;
        logic steering;
        logic near;
        logic missed;
        expected_half(h, taps, steering, near);
        missed = 1'b0;
        for (int cycle = 0; cycle < HalfCycles; cycle++) begin
            tclk = 1'b1;
            #(ClockNs / 2.0) tclk = 1'b0;
            if (!missed && !outputs_match(taps, steering, near)) begin
                missed = 1'b1;
                report($sformatf("%s, cycle %0d", half_name(h), cycle), taps, steering, near);
            end
            #(ClockNs / 2.0);
        end
    endtask

    initial begin
        // reset, then lock-in mode
        // Every pin is unknown until the supplies are up, as in the sequence testbench
        #PowerUp;
        {tclk, rstn, test, lockin, trim} = {1'b0, 1'b0, 1'b0, 1'b0, TrimCode};
        #ResetHold rstn = 1'b1;
        #Recovery {test, lockin} = 2'b11;
        #Glitch expect_outputs("lock-in entered", one_hot(0), 1'b0, 1'b0);
        #Recovery expect_outputs("before the first edge", one_hot(0), 1'b0, 1'b0);

        // whole sequence, then the finished state
        for (int h = 0; h < Halves + FinishedHalves; h++) begin
            check_half(h);
            if (h < Halves)
                halves++;
        end

        // TAP follows TRIM once finished, and TEST low keeps it there
        trim = TrimLater;
        #Glitch expect_outputs("finished, TRIM changed", one_hot(TrimLater), 1'b0, 1'b0);
        repeat (PeriodCycles) clock_cycle();
        expect_outputs("finished, TRIM changed, clock running", one_hot(TrimLater), 1'b0, 1'b0);
        test = 1'b0;
        #Glitch expect_outputs("TEST released", one_hot(TrimLater), 1'b0, 1'b0);
        repeat (PeriodCycles) clock_cycle();
        expect_outputs("TEST released, clock running", one_hot(TrimLater), 1'b0, 1'b0);

        // TEST raised again starts over with the warm-up
        #Recovery test = 1'b1;
        #Glitch expect_outputs("TEST raised again", one_hot(0), 1'b0, 1'b0);
        #Recovery;
        check_half(0);
        check_half(1);

        $display("halves = %0d", halves);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
