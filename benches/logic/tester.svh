// Pins of trimseq, its instance, the tap decode and the expected lock-in order, shared by the
// testbenches. The including
// module sets PeriodCycles, PairsPerCode and WarmupPairs.

    logic        tclk;
    logic        rstn;
    logic        test;
    logic        lockin;
    logic [3:0]  trim;
    logic [15:1] tap;
    logic        heat;
    logic        sten;
    logic        steer;

    int failures = 0;

    trimseq #(
        .PeriodCycles(PeriodCycles), .PairsPerCode(PairsPerCode), .WarmupPairs(WarmupPairs)
    ) dut (
        .TCLK(tclk), .RSTN(rstn), .TEST(test), .LOCKIN(lockin), .TRIM(trim),
        .TAP(tap), .HEAT(heat), .STEN(sten), .STEER(steer)
    );

    function automatic logic [15:1] one_hot(input int code);
        logic [15:1] taps;
        for (int k = 1; k <= 15; k++)
            taps[k] = (code == k);
        return taps;
    endfunction

    // Expected lock-in order. Half h counts from the first TCLK edge after the clear: the warm-up
    // alternates near and dump at code 0, each code's first half of periods runs near then dump
    // and its second half dump then near, and from half Halves on the sequence is finished.
    localparam int HalfCycles   = PeriodCycles / 2;
    localparam int WarmupHalves = 4 * WarmupPairs;
    localparam int CodeHalves   = 4 * PairsPerCode;
    localparam int Halves       = WarmupHalves + 16 * CodeHalves;

    function automatic int half_code(input int h);
        return (h < WarmupHalves) ? 0 : (h - WarmupHalves) / CodeHalves;
    endfunction

    function automatic logic half_near(input int h);
        int position;
        position = (h - WarmupHalves) % CodeHalves;
        if (h < WarmupHalves)
            return h % 2 == 0;
        return (position % 2 == 0) != (position >= CodeHalves / 2);
    endfunction
