`timescale 1ns / 1ps

// Reset and mode changes of trimseq, counting unknown outputs
module reset_tb;

    localparam time Dwell     = 1us;
    localparam time ClockHigh = 100ns;
    localparam time Recovery  = 500ns;
    localparam time Glitch    = 1ns;

    logic        tclk;
    logic        rstn;
    logic        test;
    logic [3:0]  trim;
    logic [15:1] tap;
    logic        heat;

    int failures = 0;
    int unknown_outputs = 0;

    trimseq dut (
        .TCLK(tclk), .RSTN(rstn), .TEST(test), .TRIM(trim),
        .TAP(tap), .HEAT(heat)
    );

    function automatic logic [15:1] one_hot(input int code);
        logic [15:1] taps;
        for (int k = 1; k <= 15; k++)
            taps[k] = (code == k);
        return taps;
    endfunction

    function automatic int unknown_bits(input logic [15:0] outputs);
        int count = 0;
        for (int k = 0; k < 16; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                count++;
        return count;
    endfunction

    // Every check counts its unknown outputs, then compares the known ones
    task automatic expect_outputs(input string where, input int code, input logic heated);
        int unknown;
        unknown = unknown_bits({tap, heat});
        unknown_outputs += unknown;
        if (unknown > 0)
            $display("FAIL: %s: %0d unknown outputs (TAP %b HEAT %b)", where, unknown, tap, heat);
        if (tap !== one_hot(code) || heat !== heated) begin
            failures++;
            $display("FAIL: %s: TAP %b HEAT %b, expected code %0d heater %b",
                     where, tap, heat, code, heated);
        end
    endtask

    task automatic clock_edge();
        tclk = 1'b1;
        #ClockHigh tclk = 1'b0;
    endtask

    task automatic steps(input int count);
        repeat (count) #Dwell clock_edge();
    endtask

    initial begin
        // Reset with every other pin unknown. TAP follows TRIM in normal mode, so an unknown
        // TRIM must give an unknown TAP and only HEAT is counted here. The sequencer's own
        // state shows on TAP once TRIM is known, which the next check covers while RSTN is
        // still low. RSTN also starts unknown, because a clear that is low from time zero
        // gives the flip-flops no edge in simulation.
        {tclk, rstn, test, trim} = 'x;
        #Dwell rstn = 1'b0;
        repeat (3) begin
            #Dwell tclk = 1'b1;
            #ClockHigh tclk = 1'bx;
        end
        #Dwell;
        unknown_outputs += unknown_bits({15'b0, heat});
        if (heat !== 1'b0) begin
            failures++;
            $display("FAIL: reset with unknown pins: HEAT %b", heat);
        end

        // pins known, reset still low, clock running
        {tclk, test, trim} = {1'b0, 1'b1, 4'd3};
        #Dwell expect_outputs("reset, pins known", 3, 1'b0);
        steps(3);
        #Dwell expect_outputs("reset, clock running", 3, 1'b0);

        // released into test mode, whole sequence
        rstn = 1'b1;
        #Recovery expect_outputs("released in test mode", 0, 1'b0);
        for (int step = 1; step <= 32; step++) begin
            steps(1);
            #Dwell;
            if (step < 32)
                expect_outputs($sformatf("step %0d", step), step % 16, step >= 16);
            else
                expect_outputs("after the last step", 3, 1'b0);
        end

        // reset with every pin known, in the heated half
        test = 1'b0;
        #Dwell test = 1'b1;
        #Recovery steps(20);
        #Dwell expect_outputs("step 20 before reset", 4, 1'b1);
        rstn = 1'b0;
        #Glitch expect_outputs("reset at step 20", 3, 1'b0);
        #Dwell rstn = 1'b1;
        #Recovery expect_outputs("released after reset at step 20", 0, 1'b0);

        // TEST falling mid-sequence must clear at once
        steps(20);
        #Dwell expect_outputs("step 20 before TEST falls", 4, 1'b1);
        test = 1'b0;
        #Glitch expect_outputs("TEST fallen at step 20", 3, 1'b0);

        // clock running with TEST low takes no step
        for (int edge_count = 1; edge_count <= 5; edge_count++) begin
            steps(1);
            #Dwell expect_outputs($sformatf("TEST low, edge %0d", edge_count), 3, 1'b0);
        end
        test = 1'b1;
        #Recovery expect_outputs("TEST raised again", 0, 1'b0);
        steps(1);
        #Dwell expect_outputs("first step after TEST raised again", 1, 1'b0);

        // normal mode follows TRIM
        test = 1'b0;
        for (int code = 0; code < 16; code++) begin
            trim = 4'(code);
            #Dwell expect_outputs($sformatf("normal mode, TRIM %0d", code), code, 1'b0);
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
