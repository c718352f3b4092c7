// mt_12t__fa_gdi_1: written by magtrack.views.verilog from magtrack/library.py; do not edit.
`timescale 1ns / 1ps
`default_nettype none

module mt_12t__fa_gdi_1 (
  A, B, CIN, SUM, COUT
`ifdef USE_POWER_PINS
  , VGND, VNB, VPB, VPWR
`endif
);
  input wire A;
  input wire B;
  input wire CIN;
  output wire SUM;
  output wire COUT;
`ifdef USE_POWER_PINS
  inout wire VGND, VNB, VPB, VPWR;
`endif
  assign SUM = A ^ B ^ CIN;
  assign COUT = (A & B) | (CIN & (A ^ B));
endmodule

`default_nettype wire
