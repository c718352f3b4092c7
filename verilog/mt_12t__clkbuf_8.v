// mt_12t__clkbuf_8: written by magtrack.views.verilog from magtrack/library.py and the Liberty tables of magtrack.characterise; do not edit.
`timescale 1ns / 1ps
`default_nettype none

module mt_12t__clkbuf_8 (
  A, X
`ifdef USE_POWER_PINS
  , VGND, VNB, VPB, VPWR
`endif
);
  input wire A;
  output wire X;
`ifdef USE_POWER_PINS
  inout wire VGND, VNB, VPB, VPWR;
`endif
  assign X = A;
  // Path delays (rise, fall) in ns: mt_12t__tt_025C_1v80.lib at input slew 0.0531329 ns and load 0.0069204 pF (indices 2 and 2 from 0).
  specify
    (A => X) = (0.07106008, 0.09582428);
  endspecify
endmodule

`default_nettype wire
