`timescale 1ns / 1ps

// Test-mode sequence of trimseq read through the VREF model, with the tester's own timing
module sequence_tb;

    // tester timing
    localparam time PowerUp      = 100ns;
    localparam time ResetHold    = 15us;
    localparam time ResetToTest  = 5us;
    localparam time Dwell        = 20us;
    localparam time ThermalDwell = 5ms;
    localparam time ClockHigh    = 100ns;
    localparam time ReadGuard    = 500ns;
    localparam time Settle       = 1us;
    localparam logic [3:0] TrimCode = 4'd10;

    // the sequencer's own lock-in timing, which the stepped sequence leaves unused
    localparam int PeriodCycles = 1000;
    localparam int PairsPerCode = 250;
    localparam int WarmupPairs  = 2000;

    `include "tester.svh"

    real         vref;
    logic        vref_known;

    int code;
    logic heated;
    time dwell;
    int readings_file;
    string readings_path;

    vref_model model (.tap(tap), .heat(heat), .vref(vref), .known(vref_known));

    task automatic expect_outputs(input string where, input int code, input logic heated);
        if (tap !== one_hot(code) || heat !== heated || sten !== 1'b0 || steer !== 1'b0) begin
            failures++;
            $display("FAIL: %s: TAP %b HEAT %b STEN %b STEER %b, expected code %0d heater %b, no steering",
                     where, tap, heat, sten, steer, code, heated);
        end
    endtask

    task automatic clock_edge();
        tclk = 1'b1;
        #ClockHigh tclk = 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("readings=%s", readings_path)) begin
            $display("FAIL: no +readings=FILE given");
            $finish;
        end
        readings_file = $fopen(readings_path, "w");
        if (readings_file == 0) begin
            $display("FAIL: cannot write %s", readings_path);
            $finish;
        end

        // reset, then test mode
        // Every pin is unknown until the supplies are up. Pins held known from time zero would
        // give the flip-flops no clearing edge in simulation and leave them unknown.
        #PowerUp;
        {tclk, rstn, test, lockin, trim} = {1'b0, 1'b0, 1'b0, 1'b0, TrimCode};
        #ResetHold rstn = 1'b1;
        #ResetToTest test = 1'b1;
        #Settle expect_outputs("after TEST rises", 0, 1'b0);

        // TEST rises one dwell before the first edge, which covers the clear's recovery
        for (int step = 0; step < 32; step++) begin
            code = step % 16;
            heated = step >= 16;
            dwell = (step == 16) ? ThermalDwell : Dwell;

            if (step > 0)
                #Settle expect_outputs($sformatf("step %0d, settled", step), code, heated);
            #(dwell - ReadGuard - (step > 0 ? Settle + ClockHigh : Settle));
            expect_outputs($sformatf("step %0d, read", step), code, heated);
            if (!vref_known) begin
                failures++;
                $display("FAIL: step %0d: VREF unknown", step);
            end
            $fdisplay(readings_file, "%0d %.9f", step, vref);

            #ReadGuard clock_edge();
        end
        $fclose(readings_file);

        // back to the TRIM code, held over further edges
        #Settle expect_outputs("after the last step", TrimCode, 1'b0);
        for (int extra = 0; extra < 3; extra++) begin
            #Dwell clock_edge();
            #Settle expect_outputs($sformatf("extra edge %0d", extra + 1), TrimCode, 1'b0);
        end

        // release TEST, normal mode
        #Dwell test = 1'b0;
        #Settle expect_outputs("TEST released", TrimCode, 1'b0);

        $display("model_best_code = %0d", vref_pkg::best_code());
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
