`timescale 1ns / 1ps

// Reset and mode changes of trimseq, counting unknown outputs
module reset_tb;

    localparam time Dwell     = 1us;
    localparam time ClockHigh = 100ns;
    localparam time Recovery  = 500ns;
    localparam time Glitch    = 1ns;
    localparam int  PeriodCycles = 4;
    localparam int  PairsPerCode = 1;
    localparam int  WarmupPairs  = 1;

    `include "tester.svh"

    int unknown_outputs = 0;

    // Two more sequencers powered up in normal mode with no tester clock, one with LOCKIN low
    // and one with it high, which then run the stepped and the lock-in sequence. TCLK, TEST,
    // LOCKIN and TRIM are set in their declarations, which take effect before time zero without
    // an event, so every clear is low from the start and only RSTN moves until TEST rises.
    localparam int PowerUpCode  = 7;
    localparam int PowerUpEdges = 150;

    logic        powerup_tclk = 1'b0;
    logic        powerup_test = 1'b0;
    logic [3:0]  powerup_trim = 4'(PowerUpCode);
    logic        powerup_rstn;
    logic        powerup_done = 1'b0;

    logic        stepped_lockin = 1'b0;
    logic [15:1] stepped_tap;
    logic        stepped_heat;
    logic        stepped_sten;
    logic        stepped_steer;

    logic        steered_lockin = 1'b1;
    logic [15:1] steered_tap;
    logic        steered_heat;
    logic        steered_sten;
    logic        steered_steer;

    trimseq #(
        .PeriodCycles(PeriodCycles), .PairsPerCode(PairsPerCode), .WarmupPairs(WarmupPairs)
    ) stepped_powerup (
        .TCLK(powerup_tclk), .RSTN(powerup_rstn), .TEST(powerup_test), .LOCKIN(stepped_lockin),
        .TRIM(powerup_trim),
        .TAP(stepped_tap), .HEAT(stepped_heat), .STEN(stepped_sten), .STEER(stepped_steer)
    );

    trimseq #(
        .PeriodCycles(PeriodCycles), .PairsPerCode(PairsPerCode), .WarmupPairs(WarmupPairs)
    ) steered_powerup (
        .TCLK(powerup_tclk), .RSTN(powerup_rstn), .TEST(powerup_test), .LOCKIN(steered_lockin),
        .TRIM(powerup_trim),
        .TAP(steered_tap), .HEAT(steered_heat), .STEN(steered_sten), .STEER(steered_steer)
    );

    function automatic int unknown_bits(input logic [17:0] outputs);
        int count = 0;
        for (int k = 0; k < 18; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                count++;
        return count;
    endfunction

    // Every check counts its unknown outputs, then compares the known ones
    task automatic check(input string where, input logic [15:1] taps, input logic heat_out,
                         input logic sten_out, input logic steer_out, input int code,
                         input logic heated, input logic steering, input logic near);
        int unknown;
        unknown = unknown_bits({taps, heat_out, sten_out, steer_out});
        unknown_outputs += unknown;
        if (unknown > 0)
            $display("FAIL: %s: %0d unknown outputs (TAP %b HEAT %b STEN %b STEER %b)",
                     where, unknown, taps, heat_out, sten_out, steer_out);
        if (taps !== one_hot(code) || heat_out !== heated || sten_out !== steering
            || steer_out !== near) begin
            failures++;
            $display("FAIL: %s: TAP %b HEAT %b STEN %b STEER %b, expected code %0d HEAT %b STEN %b STEER %b",
                     where, taps, heat_out, sten_out, steer_out, code, heated, steering, near);
        end
    endtask

    task automatic expect_all(input string where, input int code, input logic heated,
                              input logic steering, input logic near);
        check(where, tap, heat, sten, steer, code, heated, steering, near);
    endtask

    // Stepped and normal mode, steering off
    task automatic expect_outputs(input string where, input int code, input logic heated);
        expect_all(where, code, heated, 1'b0, 1'b0);
    endtask

    // Lock-in mode, heater off
    task automatic expect_steered(input string where, input int code, input logic near);
        expect_all(where, code, 1'b0, 1'b1, near);
    endtask

    // Both powered-up sequencers, edges TCLK edges after TEST rose, or in normal mode before it.
    // Outside a sequence both show TRIM with the heater and the steering off.
    task automatic expect_powerup(input string where, input int edges, input logic testing);
        int h;
        int stepped_code;
        logic stepped_heated;
        int steered_code;
        logic steering;
        logic near;
        h = (edges - 1) / HalfCycles;
        stepped_code = PowerUpCode;
        stepped_heated = 1'b0;
        if (testing && edges < 32) begin
            stepped_code = edges % 16;
            stepped_heated = edges >= 16;
        end
        steered_code = PowerUpCode;
        steering = 1'b0;
        near = 1'b0;
        if (testing && edges == 0) begin
            steered_code = 0;
        end else if (testing && h < Halves) begin
            steered_code = half_code(h);
            steering = 1'b1;
            near = half_near(h);
        end
        check({where, ", stepped"}, stepped_tap, stepped_heat, stepped_sten, stepped_steer,
              stepped_code, stepped_heated, 1'b0, 1'b0);
        check({where, ", lock-in"}, steered_tap, steered_heat, steered_sten, steered_steer,
              steered_code, 1'b0, steering, near);
    endtask

    // Power-up in normal mode: RSTN unknown, low at 10 ns, high at 1 us, and no TCLK edge. Then
    // TEST rises and TCLK runs through both sequences and past their ends.
    initial begin
        powerup_rstn = 1'bx;
        #10ns powerup_rstn = 1'b0;
        #90ns expect_powerup("power-up in normal mode, RSTN low, no clock", 0, 1'b0);
        #900ns powerup_rstn = 1'b1;
        #Dwell expect_powerup("power-up in normal mode, RSTN released, no clock", 0, 1'b0);
        powerup_test = 1'b1;
        #Recovery expect_powerup("power-up, TEST raised", 0, 1'b1);
        for (int edges = 1; edges <= PowerUpEdges; edges++) begin
            #Dwell powerup_tclk = 1'b1;
            #ClockHigh powerup_tclk = 1'b0;
            #Dwell expect_powerup($sformatf("power-up, edge %0d after TEST raised", edges), edges,
                                  1'b1);
        end
        powerup_done = 1'b1;
    end

    task automatic clock_edge();
        tclk = 1'b1;
        #ClockHigh tclk = 1'b0;
    endtask

    task automatic steps(input int count);
        repeat (count) #Dwell clock_edge();
    endtask

    initial begin
        // Reset with every other pin unknown. TAP follows TRIM in normal mode, so an unknown
        // TRIM must give an unknown TAP and only HEAT, STEN and STEER are counted here. The
        // sequencer's own state shows on TAP once TRIM is known, which the next check covers while RSTN is
        // still low. RSTN also starts unknown, because a clear that is low from time zero
        // gives the flip-flops no edge in simulation.
        {tclk, rstn, test, lockin, trim} = 'x;
        #Dwell rstn = 1'b0;
        repeat (3) begin
            #Dwell tclk = 1'b1;
            #ClockHigh tclk = 1'bx;
        end
        #Dwell;
        unknown_outputs += unknown_bits({15'b0, heat, sten, steer});
        if (heat !== 1'b0 || sten !== 1'b0 || steer !== 1'b0) begin
            failures++;
            $display("FAIL: reset with unknown pins: HEAT %b STEN %b STEER %b", heat, sten, steer);
        end

        // pins known, reset still low, clock running
        {tclk, test, lockin, trim} = {1'b0, 1'b1, 1'b0, 4'd3};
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

        // Lock-in mode with 2 cycles a half period, one pair of periods for the warm-up and one
        // a code, so code k starts at edge 9 + 8 k and the sequence ends after edge 136.
        // LOCKIN rising in the stepped mode clears it at once.
        lockin = 1'b1;
        #Glitch expect_outputs("LOCKIN raised at step 1", 0, 1'b0);
        #Recovery steps(1);
        #Dwell expect_steered("lock-in, first edge", 0, 1'b1);
        steps(26);
        #Dwell expect_steered("lock-in, edge 27", 2, 1'b0);

        // reset in the lock-in sequence
        rstn = 1'b0;
        #Glitch expect_outputs("reset at lock-in code 2", 3, 1'b0);
        steps(3);
        #Dwell expect_outputs("reset in lock-in mode, clock running", 3, 1'b0);
        rstn = 1'b1;
        #Recovery expect_outputs("released in lock-in mode", 0, 1'b0);
        steps(27);
        #Dwell expect_steered("lock-in after reset, edge 27", 2, 1'b0);

        // TEST falling in the lock-in sequence
        test = 1'b0;
        #Glitch expect_outputs("TEST fallen at lock-in code 2", 3, 1'b0);
        steps(5);
        #Dwell expect_outputs("TEST low in lock-in mode, clock running", 3, 1'b0);
        test = 1'b1;
        #Recovery expect_outputs("TEST raised again in lock-in mode", 0, 1'b0);
        steps(1);
        #Dwell expect_steered("lock-in after TEST raised again, first edge", 0, 1'b1);

        // LOCKIN falling starts the stepped sequence, and rising again in its heated half
        // turns the heater off at once
        steps(26);
        #Dwell lockin = 1'b0;
        #Glitch expect_outputs("LOCKIN fallen at lock-in code 2", 0, 1'b0);
        #Recovery steps(20);
        #Dwell expect_outputs("step 20 after LOCKIN fell", 4, 1'b1);
        lockin = 1'b1;
        #Glitch expect_outputs("LOCKIN raised at step 20", 0, 1'b0);

        // whole lock-in sequence, held finished
        #Recovery steps(136);
        #Dwell expect_steered("lock-in, edge 136", 15, 1'b1);
        steps(1);
        #Dwell expect_outputs("lock-in finished", 3, 1'b0);
        steps(8);
        #Dwell expect_outputs("lock-in finished, clock running", 3, 1'b0);
        lockin = 1'b0;

        // normal mode follows TRIM
        test = 1'b0;
        for (int code = 0; code < 16; code++) begin
            trim = 4'(code);
            #Dwell expect_outputs($sformatf("normal mode, TRIM %0d", code), code, 1'b0);
        end

        wait (powerup_done);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
