// ------------------------------------------------------------------------------------------
// pll_ctrl_cosim.sv -- pll_ctrl as one d_cosim input and output vector
// ------------------------------------------------------------------------------------------
// Build: iverilog -g2012 -o X.vvp [-P pll_ctrl_cosim.NAME=V ...] benches/pll_ctrl_cosim.sv rtl/*.sv
`timescale 1ns/1ps
module pll_ctrl_cosim #(
  parameter int START = 0,       // 0: from reset, the whole sequence; 1: at the handover
  parameter int BAND = 6,        // kept band for START=1 (0-15)
  parameter int TRIM = 1,        // kept G for START=1 (0-3)
  parameter int WIN_DCC = 32,    // DCC wait, units of 16 crystal cycles (512 cycles)
  parameter int WIN_BAND = 20,   // band window, units of 16 crystal cycles (320 cycles)
  parameter int WIN_LOCK = 40    // lock window, crystal cycles
) (
  // ivlng maps a d_cosim port list onto a vector from its top bit down, so a deck lists both
  // that way (docs/failures/logic-cosim-bit-order.md):
  //   Actl [d5 d4 d3 d2 d1 d0] [o20 o19 o18 ... o1 o0] ctrl     (d0 CLK_XTAL, o0 BIAS_EN)
  //   .model ctrl d_cosim simulation="ivlng" sim_args=["X.vvp"]
  // [0] CLK_XTAL [1] CKDIV [2] RSTN [3] INDZ [4] PHOK [5] MISS
  input  wire [5:0]  din,
  // [0] BIAS_EN [1] DCC_RUN [2] DCC_HOLD [3] INT_RST [4] DCC_REBASE [5] B0 [6] B1 [7] B2 [8] B3
  // [9] G0 [10] G1 [11] PRESET [12] PSEL0 [13] PSEL1 [14] FLL_EN [15] SS_EN [16] GATE [17] LOCK
  // [18] LOL [19] LOSS [20] CAL_FAIL
  output wire [20:0] dout
);
  reg por_n = 1'b1;
  wire [3:0] b;
  wire [1:0] g, psel;
  wire [7:0] rdata;
  wire bias_en, dcc_run, dcc_hold, int_rst, dcc_rebase, preset, fll_en, ss_en, gate, lock, lol;
  wire loss, cal_fail;

  pll_ctrl dut (
    // register bus idle (WE low)
    .CLK_XTAL(din[0]), .CKDIV(din[1]), .RSTN(din[2] & por_n), .INDZ(din[3]), .PHOK(din[4]),
    .MISS(din[5]), .ADDR(3'd0), .WDATA(8'd0), .WE(1'b0),
    .BIAS_EN(bias_en), .DCC_RUN(dcc_run), .DCC_HOLD(dcc_hold), .INT_RST(int_rst),
    .DCC_REBASE(dcc_rebase), .B(b), .G(g), .PRESET(preset), .PSEL(psel), .FLL_EN(fll_en),
    .SS_EN(ss_en), .GATE(gate), .LOCK(lock), .LOL(lol), .RDATA(rdata), .LOSS(loss),
    .CAL_FAIL(cal_fail));

  assign dout = {cal_fail, loss, lol, lock, gate, ss_en, fll_en, psel[1], psel[0], preset,
                 g[1], g[0], b[3], b[2], b[1], b[0], dcc_rebase, int_rst, dcc_hold, dcc_run,
                 bias_en};

  // the WINDOWS lengths, after every release of the crystal domain's reset, as a write would
  always @(posedge dut.rstn) begin
    #0.001;
    dut.win_dcc = WIN_DCC;
    dut.win_band = WIN_BAND;
    dut.win_lock = WIN_LOCK;
  end

  // power-on reset at 1 ps: every output known whatever RSTN does at time zero. START=1 then
  // preloads (2 ps) step 4 after the INDZ hold: BIAS_EN, DCC_RUN, B = BAND, G = TRIM, PRESET
  // off, DCC_HOLD low (MISS aside), FLL_EN and SS_EN on, lock windows running. Keep RSTN high
  // there: a low RSTN restarts the whole sequence
  initial begin
    #0.001 por_n = 1'b0;
    #0.001 por_n = 1'b1;
    if (START == 1) begin
      dut.u_rst.m = 1'b1;
      dut.u_rst.rstn = 1'b1;
      dut.u_mon.u_rst.m = 1'b1;
      dut.u_mon.u_rst.rstn = 1'b1;
      dut.st = dut.S_ACQ;
      dut.bias_q = 1'b1;
      dut.run_q = 1'b1;
      dut.hold_q = 1'b0;
      dut.preset_q = 1'b0;
      dut.psel_q = 2'd0;
      dut.b_q = BAND;
      dut.g_q = TRIM;
      dut.fll_q = 1'b1;
      dut.ss_q = 1'b1;
      dut.cal_done = 1'b1;
      dut.arm_q = 1'b1;
    end
  end
endmodule
