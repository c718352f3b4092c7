// mt_12t__clkbuf_8: written by magtrack.views.verilog from magtrack/library.py; do not edit.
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
endmodule

`default_nettype wire
