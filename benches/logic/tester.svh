// Pins of trimseq, its instance and the tap decode, shared by the testbenches. The including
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
