// mt_12t__conb_1: written by magtrack.views.verilog from magtrack/library.py; do not edit.
`timescale 1ns / 1ps
`default_nettype none

module mt_12t__conb_1 (
  HI, LO
`ifdef USE_POWER_PINS
  , VGND, VNB, VPB, VPWR
`endif
);
  output wire HI;
  output wire LO;
`ifdef USE_POWER_PINS
  inout wire VGND, VNB, VPB, VPWR;
`endif
  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule

`default_nettype wire
