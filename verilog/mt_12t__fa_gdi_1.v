// mt_12t__fa_gdi_1: written by magtrack.views.verilog from magtrack/library.py and the Liberty tables of magtrack.characterise; do not edit.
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
  // Path delays (rise, fall) in ns: mt_12t__tt_025C_1v80.lib at input slew 0.122474 ns and load 0.00364006 pF (indices 2 and 2 from 0).
  specify
    if (!B&!CIN|B&CIN) (A => SUM) = (0.3410522, 0.2650096);
    if (!B&CIN|B&!CIN) (A => SUM) = (0.2842965, 0.2518926);
    if (!A&!CIN|A&CIN) (B => SUM) = (0.2628008, 0.3238785);
    if (!A&CIN|A&!CIN) (B => SUM) = (0.4122308, 0.2651831);
    if (!A&!B|A&B) (CIN => SUM) = (0.06852502, 0.04460143);
    if (!A&B|A&!B) (CIN => SUM) = (0.1689033, 0.1172927);
    if (!B&CIN|B&!CIN) (A => COUT) = (0.1964319, 0.2600866);
    if (!A&CIN|A&!CIN) (B => COUT) = (0.2221929, 0.3110154);
    if (!A&B|A&!B) (CIN => COUT) = (0.06235828, 0.0471615);
  endspecify
endmodule

`default_nettype wire
