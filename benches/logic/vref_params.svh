// Placeholder values at tt until the tt fit of the Verilog-A model generates this file

// tester and heater
localparam real AmbientC       = 25.0;
localparam real HeaterRiseK    = 15.0;
localparam real HeaterCouplingV = 10.0e-6;

// pair
localparam real ReferenceK     = 298.15;
localparam real VbeAtReference = 0.647;
localparam real GapV           = 1.00714;
localparam real IsExponent     = 2.3;

// PTAT resistors, rppd
localparam real ResistorTc1    = 170.0e-6;
localparam real ResistorTc2    = 0.4e-6;
localparam real RatioCode0     = 4.11437;
localparam real RatioStep      = 0.0569945;

// divider, VB over VREF
localparam real DividerRatio   = 0.870;
