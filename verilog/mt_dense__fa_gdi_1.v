// mt_dense__fa_gdi_1: written by magtrack.views.verilog from magtrack/library.py and the Liberty tables of magtrack.characterise; do not edit.
`timescale 1ns / 1ps
`default_nettype none

module mt_dense__fa_gdi_1 (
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
  // Path delays (rise, fall) in ns: mt_dense__tt_025C_1v80.lib at input slew 0.122474 ns and load 0.00352136 pF (indices 2 and 2 from 0).
  specify
    if (!B&!CIN|B&CIN) (A => SUM) = (0.3132867, 0.2446598);
    if (!B&CIN|B&!CIN) (A => SUM) = (0.2649629, 0.2372782);
    if (!A&!CIN|A&CIN) (B => SUM) = (0.2373514, 0.3027646);
    if (!A&CIN|A&!CIN) (B => SUM) = (0.3781135, 0.2431215);
    if (!A&!B|A&B) (CIN => SUM) = (0.06356522, 0.04574386);
    if (!A&B|A&!B) (CIN => SUM) = (0.1672943, 0.1123938);
    if (!B&CIN|B&!CIN) (A => COUT) = (0.1874459, 0.2410838);
    if (!A&CIN|A&!CIN) (B => COUT) = (0.2080658, 0.2878603);
    if (!A&B|A&!B) (CIN => COUT) = (0.0597151, 0.04815378);
  endspecify
endmodule

`default_nettype wire
