// mt_12t__inv_2: written by magtrack.views.verilog from magtrack/library.py and the Liberty tables of magtrack.characterise; do not edit.
`timescale 1ns / 1ps
`default_nettype none

module mt_12t__inv_2 (
  A, Y
`ifdef USE_POWER_PINS
  , VGND, VNB, VPB, VPWR
`endif
);
  input wire A;
  output wire Y;
`ifdef USE_POWER_PINS
  inout wire VGND, VNB, VPB, VPWR;
`endif
  assign Y = ~A;
  // Path delays (rise, fall) in ns: mt_12t__tt_025C_1v80.lib at input slew 0.0531329 ns and load 0.00435958 pF (indices 2 and 2 from 0).
  specify
    (A => Y) = (0.05347264, 0.03172869);
  endspecify
endmodule

`default_nettype wire
