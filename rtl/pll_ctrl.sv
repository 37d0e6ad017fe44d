// ------------------------------------------------------------------------------------------
// pll_ctrl.sv -- PLL sequencer, lock detector and register block
// ------------------------------------------------------------------------------------------
module pll_ctrl (
  input  logic       CLK_XTAL,
  input  logic       CKDIV,
  input  logic       RSTN,
  input  logic       INDZ,
  input  logic       PHOK,
  input  logic       MISS,
  input  logic [2:0] ADDR,
  input  logic [7:0] WDATA,
  input  logic       WE,
  output logic       BIAS_EN,
  output logic       DCC_RUN,
  output logic       DCC_HOLD,
  output logic       INT_RST,
  output logic       DCC_REBASE,
  output logic [3:0] B,
  output logic [1:0] G,
  output logic       PRESET,
  output logic [1:0] PSEL,
  output logic       FLL_EN,
  output logic       SS_EN,
  output logic       GATE,
  output logic       LOCK,
  output logic       LOL,
  output logic [7:0] RDATA,
  output logic       LOSS,
  output logic       CAL_FAIL
);
  // fixed lengths, crystal cycles
  localparam int T_BIAS    = 256;
  localparam int T_INTRST  = 4;
  localparam int T_SETB    = 32;    // band change to count (the tank's bias nodes settle)
  localparam int T_SETP    = 128;   // PSEL change to count (preset of C1: 1.3 us at ss_hot)
  localparam int T_INDZ    = 1000;  // 20 us for the INDZ hold, then back to step 3
  localparam int T_RET     = 200;   // 4 us from a return to LOCK, then step 4
  localparam int T_REBASE  = 32;   // the re-base servo's two write phases (R16; withdrawn)
  localparam int T_REFBACK = 8;     // MISS low this long: REF is back

  typedef enum logic [3:0] {
    S_OFF = 4'd0, S_BIAS = 4'd1, S_DCC = 4'd2, S_BAND = 4'd3, S_TRIM = 4'd4, S_HAND = 4'd5,
    S_ACQ = 4'd6, S_LOCK = 4'd7, S_LOSS = 4'd8, S_RET = 4'd9, S_FAIL = 4'd10
  } state_t;

  logic rstn;
  rst_sync u_rst (.clk(CLK_XTAL), .rstn_in(RSTN), .rstn(rstn));

  // ---- crystal toggle and the CKDIV domain ----
  // the sequencer, the registers and the windows run on CLK_XTAL; ckdiv_mon runs on
  // CKDIV. CKDIV-to-crystal: gray-coded edge and PHOK-low counts and the INDZ-hold and loss
  // levels, each through sync2. Crystal-to-CKDIV: the toggle XTGL and three sequencer levels,
  // all flop outputs, each through sync2. The combinational output forces (LOSS, MISS) act
  // without a clock, since the crystal is the clock that is lost.
  logic xtgl, arm_q, iarm_q, rel_q;
  logic [15:0] edges_g, phlow_g, edges_gs, phlow_gs, edges_x, phlow_x;
  logic indz_held, lost, held_x, lost_x, miss_x;

  always_ff @(posedge CLK_XTAL or negedge rstn)
    if (!rstn) xtgl <= 1'b0;
    else xtgl <= ~xtgl;

  ckdiv_mon u_mon (
    .ckdiv(CKDIV), .rstn_in(RSTN), .xtgl(xtgl), .arm(arm_q), .indz_arm(iarm_q), .rel(rel_q),
    .indz(INDZ), .phok(PHOK), .miss(MISS), .edges_g(edges_g), .phlow_g(phlow_g),
    .indz_held(indz_held), .lost(lost));

  sync2 #(16) u_se (.clk(CLK_XTAL), .rstn(rstn), .d(edges_g), .q(edges_gs));
  sync2 #(16) u_sp (.clk(CLK_XTAL), .rstn(rstn), .d(phlow_g), .q(phlow_gs));
  sync2 u_sh (.clk(CLK_XTAL), .rstn(rstn), .d(indz_held), .q(held_x));
  sync2 u_sl (.clk(CLK_XTAL), .rstn(rstn), .d(lost), .q(lost_x));
  sync2 u_sm (.clk(CLK_XTAL), .rstn(rstn), .d(MISS), .q(miss_x));

  function automatic logic [15:0] gray2bin(input logic [15:0] g);
    for (int i = 15; i >= 0; i--) gray2bin[i] = ^(g >> i);
  endfunction
  assign edges_x = gray2bin(edges_gs);
  assign phlow_x = gray2bin(phlow_gs);

  // ---- registers ----
  // ADDR, written on CLK_XTAL while WE is high; RDATA a combinational read
  //   addr  name      bits                                      reset  write
  //   0     CTRL      [0] EN  [1] MAN_BAND  [2] MAN_GATE          0x01   as written, [7:4] read 0
  //                   [3] GATE_ON
  //   1     BAND      [3:0] B (read: the output)                  -      sets B, > 15 clamped to 15
  //   2     TRIM      [1:0] G (read: the output)                  -      sets G, > 3 clamped to 3
  //   3     STATUS    [3:0] state  [4] CAL_FAIL  [5] LOCK         -      1 to [6] clears LOL
  //                   [6] LOL  [7] LOSS
  //   4     WIN_DCC   DCC wait, units of 16 crystal cycles        32     1-255 (0 reads back 1)
  //   5     WIN_BAND  band count window, units of 16 cycles       20     4-255 (below 4 -> 4)
  //                   (the trim counts 4 windows at each PSEL)
  //   6     WIN_LOCK  lock window, crystal cycles (counts 2x+-1)  40     8-255 (below 8 -> 8)
  //   7     -         reads 0                                     -      ignored
  // MAN_BAND skips the band search and trim (B and G as written); MAN_GATE drives GATE from
  // GATE_ON. LOSS still forces GATE low. STATUS's state: 0 off, 1 bias, 2 DCC loop, 3 band search,
  // 4 trim, 5 handover (FLL), 6 lock windows, 7 lock, 8 loss, 9 return, 10 calibration failed.
  logic [3:0] ctrl_q;
  logic [7:0] win_dcc, win_band, win_lock;
  logic [15:0] len_dcc, len_band, len_trim, tgt_band, tgt_lock;
  assign len_dcc  = {4'd0, win_dcc, 4'd0};
  assign len_band = {4'd0, win_band, 4'd0};
  assign len_trim = {2'd0, win_band, 6'd0};
  assign tgt_band = {3'd0, win_band, 5'd0};
  assign tgt_lock = {7'd0, win_lock, 1'b0};

  // ---- sequencer state ----
  state_t      st;
  logic [15:0] tmr;
  logic [2:0]  sub;
  logic        bias_q, run_q, hold_q, irst_q, rebase_q, preset_q, fll_q, ss_q, gate_q, lock_q;
  logic        lol_q, loss_q, fail_q, cal_done;
  logic [3:0]  b_q, c_q;
  logic [1:0]  g_q, psel_q, bit_i;
  logic        have_c, have_n;
  logic [15:0] n_c, n_n, n_lo, snap;
  logic [15:0] w_tmr, w_edges, w_phlow;
  logic        w_good1, w_bad1, w_trap1;

  // a count window: CKDIV edges since the snapshot
  logic [15:0] cnt;
  assign cnt = edges_x - snap;

  // lock window: 2 x WIN_LOCK +-1 CKDIV edges and no sampled PHOK low (R11, R19)
  logic [15:0] w_n, w_p;
  logic        w_run, w_end, w_good, w_count, w_trap;
  assign w_run   = (st == S_ACQ) || (st == S_LOCK) || (st == S_RET && sub == 3'd2);
  assign w_n     = edges_x - w_edges;
  assign w_p     = phlow_x - w_phlow;
  assign w_end   = (w_tmr == {8'd0, win_lock} - 16'd1);
  assign w_count = (w_n >= tgt_lock - 16'd1) && (w_n <= tgt_lock + 16'd1);
  assign w_good  = w_count && (w_p == 16'd0);
  // the dead-zone pump holding the phase off PHOK's window: count right, INDZ held, PHOK low
  assign w_trap  = w_count && (w_p != 16'd0) && held_x;

  // band search: the nearer of band c (n_c) and c + 1 (n_n)
  logic [15:0] e_c, e_n;
  assign e_c = (n_c >= tgt_band) ? n_c - tgt_band : tgt_band - n_c;
  assign e_n = (n_n >= tgt_band) ? n_n - tgt_band : tgt_band - n_n;

  // trim: d counts the change over VPRE = VHALF -0.15 -> +0.15 V, four band windows long
  logic [16:0] d;
  logic [20:0] reach_need, reach_have, kv20;
  logic        reach_ok;
  logic [1:0]  g_trim;
  assign d = {1'b0, cnt} - {1'b0, n_lo};
  // 3.2 GHz within VCTRL 0.4-1.4 V (VHALF +-0.5 V) on that slope: |n_c - target| <= 5 d / 12
  assign reach_need = 21'd12 * {5'd0, e_c};
  assign reach_have = 21'd5 * {4'd0, d};
  assign reach_ok   = !d[16] && (d != 17'd0) && (reach_need <= reach_have);
  // G from K_vco (d = 0.24 x K_vco in MHz/V at the default window): 00 from 87.5 MHz/V,
  // 01 from 70.8, 10 from 58.3, 11 below, for K_d x K_vco near its value at 76 MHz/V, G = 01
  assign kv20   = 21'd20 * {4'd0, d};
  assign g_trim = (kv20 >= 21'd21 * {13'd0, win_band}) ? 2'd0 :
                  (kv20 >= 21'd17 * {13'd0, win_band}) ? 2'd1 :
                  (kv20 >= 21'd14 * {13'd0, win_band}) ? 2'd2 : 2'd3;

  logic armed;
  assign armed = (st == S_BAND) || (st == S_TRIM) || (st == S_HAND) || (st == S_ACQ) ||
                 (st == S_LOCK) || (st == S_LOSS) || (st == S_RET);

  logic [3:0] c_new;
  logic       keep;
  assign keep  = (cnt >= tgt_band);
  assign c_new = keep ? (c_q | (4'd1 << bit_i)) : c_q;

  always_ff @(posedge CLK_XTAL or negedge rstn)
    if (!rstn) begin
      st <= S_OFF;
      tmr <= '0;
      sub <= '0;
      bias_q <= 1'b0;
      run_q <= 1'b0;
      hold_q <= 1'b0;
      irst_q <= 1'b0;
      rebase_q <= 1'b0;
      preset_q <= 1'b0;
      fll_q <= 1'b0;
      ss_q <= 1'b0;
      gate_q <= 1'b0;
      lock_q <= 1'b0;
      lol_q <= 1'b0;
      loss_q <= 1'b0;
      fail_q <= 1'b0;
      cal_done <= 1'b0;
      b_q <= 4'd8;
      c_q <= 4'd0;
      g_q <= 2'd1;
      psel_q <= 2'd0;
      bit_i <= 2'd3;
      have_c <= 1'b0;
      have_n <= 1'b0;
      n_c <= '0;
      n_n <= '0;
      n_lo <= '0;
      snap <= '0;
      w_tmr <= '0;
      w_edges <= '0;
      w_phlow <= '0;
      w_good1 <= 1'b0;
      w_bad1 <= 1'b0;
      w_trap1 <= 1'b0;
      arm_q <= 1'b0;
      iarm_q <= 1'b0;
      rel_q <= 1'b0;
      ctrl_q <= 4'b0001;
      win_dcc <= 8'd32;
      win_band <= 8'd20;
      win_lock <= 8'd40;
    end else begin
      tmr <= tmr + 16'd1;
      arm_q <= armed;
      iarm_q <= (st == S_HAND) || (st == S_ACQ);

      // lock windows, back to back while they run
      if (w_run) begin
        w_tmr <= w_end ? 16'd0 : w_tmr + 16'd1;
        if (w_end) begin
          w_edges <= edges_x;
          w_phlow <= phlow_x;
          w_good1 <= w_good;
          w_bad1 <= !w_good;
          w_trap1 <= w_trap;
        end
      end else begin
        w_tmr <= '0;
        w_edges <= edges_x;
        w_phlow <= phlow_x;
        w_good1 <= 1'b0;
        w_bad1 <= 1'b0;
        w_trap1 <= 1'b0;
      end

      // LOL is cleared by writing 1; a loss in the same cycle sets it again below
      if (WE && ADDR == 3'd3 && WDATA[6]) lol_q <= 1'b0;

      if (!ctrl_q[0]) begin
        st <= S_OFF;
        bias_q <= 1'b0;
        run_q <= 1'b0;
        hold_q <= 1'b0;
        irst_q <= 1'b0;
        rebase_q <= 1'b0;
        preset_q <= 1'b0;
        fll_q <= 1'b0;
        ss_q <= 1'b0;
        gate_q <= 1'b0;
        lock_q <= 1'b0;
        loss_q <= 1'b0;
        rel_q <= 1'b0;
      end else if (lost_x && armed && st != S_LOSS) begin
        // a loss: the forces hold the outputs already; the sequencer takes the same values
        st <= S_LOSS;
        tmr <= '0;
        lock_q <= 1'b0;
        gate_q <= 1'b0;
        ss_q <= 1'b0;
        fll_q <= 1'b0;
        hold_q <= 1'b1;
        rebase_q <= 1'b0;
        loss_q <= 1'b1;
        lol_q <= 1'b1;
      end else begin
        case (st)
          S_OFF: begin
            tmr <= '0;
            st <= S_BIAS;
            bias_q <= 1'b1;
            preset_q <= 1'b1;
            fail_q <= 1'b0;
            cal_done <= 1'b0;
          end
          // 1: bias up, VCTRL parked at VPRE
          S_BIAS:
            if (tmr == T_BIAS - 1) begin
              st <= S_DCC;
              tmr <= '0;
              irst_q <= 1'b1;
            end
          // 2: integrator reset, the duty-cycle loop runs, then is held
          S_DCC: begin
            if (tmr == T_INTRST - 1) begin
              irst_q <= 1'b0;
              run_q <= 1'b1;
            end
            if (tmr == T_INTRST + len_dcc - 1) begin
              hold_q <= 1'b1;
              st <= S_BAND;
              sub <= 3'd7;
            end
          end
          // 3: binary search from the MSB (a bit at 1 lowers f), then the neighbour (R2).
          // sub 7 start, 0 settle, 1 count, 2 settle, 3 count the band not yet counted,
          // 4 keep the nearer
          S_BAND:
            if (sub == 3'd7) begin
              sub <= 3'd0;
              tmr <= '0;
              preset_q <= 1'b1;
              psel_q <= 2'd0;
              fll_q <= 1'b0;
              ss_q <= 1'b0;
              c_q <= 4'd0;
              bit_i <= 2'd3;
              have_c <= 1'b0;
              have_n <= 1'b0;
              if (ctrl_q[1]) begin
                st <= S_TRIM;
                sub <= 3'd4;
              end else begin
                b_q <= 4'd8;
              end
            end else if ((sub == 3'd0 || sub == 3'd2) && tmr == T_SETB - 1) begin
              sub <= sub + 3'd1;
              tmr <= '0;
              snap <= edges_x;
            end else if (sub == 3'd1 && tmr == len_band - 1) begin
              tmr <= '0;
              c_q <= c_new;
              if (keep) begin
                have_c <= 1'b1;
                n_c <= cnt;
              end else if (bit_i == 2'd0) begin
                have_n <= 1'b1;                 // this trial was c + 1
                n_n <= cnt;
              end
              if (bit_i != 2'd0) begin
                bit_i <= bit_i - 2'd1;
                b_q <= c_new | (4'd1 << (bit_i - 2'd1));
                sub <= 3'd0;
              end else if (!(have_c || keep)) begin
                b_q <= c_new;                   // band 0, not counted yet
                sub <= 3'd2;
              end else if (keep && c_new != 4'd15) begin
                b_q <= c_new + 4'd1;            // its neighbour, not counted yet
                sub <= 3'd2;
              end else begin
                sub <= 3'd4;
              end
            end else if (sub == 3'd3 && tmr == len_band - 1) begin
              tmr <= '0;
              sub <= 3'd4;
              if (!have_c) begin
                have_c <= 1'b1;
                n_c <= cnt;
              end else begin
                have_n <= 1'b1;
                n_n <= cnt;
              end
            end else if (sub == 3'd4) begin
              tmr <= '0;
              sub <= 3'd0;
              st <= S_TRIM;
              psel_q <= 2'd1;
              if (have_n && e_n < e_c) begin
                b_q <= c_q + 4'd1;
                n_c <= n_n;                     // n_c: the kept band's count from here
              end else begin
                b_q <= c_q;
              end
            end
          // 3, trim: counts at VPRE = VHALF - 0.15 V and + 0.15 V give K_vco, hence G (R5);
          // sub 0 settle, 1 count, 2 settle, 3 count and decide, 4 VPRE = VHALF, settle
          S_TRIM:
            if ((sub == 3'd0 || sub == 3'd2) && tmr == T_SETP - 1) begin
              sub <= sub + 3'd1;
              tmr <= '0;
              snap <= edges_x;
            end else if (sub == 3'd1 && tmr == len_trim - 1) begin
              sub <= 3'd2;
              tmr <= '0;
              n_lo <= cnt;
              psel_q <= 2'd2;
            end else if (sub == 3'd3 && tmr == len_trim - 1) begin
              tmr <= '0;
              psel_q <= 2'd0;
              if (reach_ok) begin
                g_q <= g_trim;
                sub <= 3'd4;
              end else begin
                st <= S_FAIL;
                fail_q <= 1'b1;
              end
            end else if (sub == 3'd4 && tmr == T_SETP - 1) begin
              st <= S_HAND;
              tmr <= '0;
              psel_q <= 2'd0;
              preset_q <= 1'b0;
              fll_q <= 1'b1;
              ss_q <= 1'b0;
              cal_done <= 1'b1;
            end
          // 4: FLL until INDZ has held 128 REF cycles, then the sampling loop too (R13)
          S_HAND:
            if (held_x) begin
              st <= S_ACQ;
              ss_q <= 1'b1;
              tmr <= '0;
            end else if (tmr == T_INDZ - 1) begin
              st <= S_BAND;
              sub <= 3'd7;
            end
          // 5: two good windows in a row: LOCK, FLL off, then DCC_HOLD off, then GATE
          //    (a held doubler is re-based before DCC_HOLD falls, R16; GATE follows).
          //    Two trapped windows in a row: FLL off, the sampling loop alone; a count
          //    off by more than one: FLL on again
          S_ACQ:
            if (w_end && w_good && w_good1) begin
              st <= S_LOCK;
              tmr <= hold_q ? 16'd0 : 16'(T_REBASE);
              rebase_q <= hold_q;
              lock_q <= 1'b1;
              loss_q <= 1'b0;
              fll_q <= 1'b0;
            end else if (w_end && w_trap && w_trap1) begin
              fll_q <= 1'b0;
            end else if (w_end && !w_count) begin
              fll_q <= 1'b1;
            end
          S_LOCK: begin
            if (tmr == 16'(T_REBASE - 1)) rebase_q <= 1'b0;
            if (tmr == 16'(T_REBASE)) hold_q <= 1'b0;
            if (tmr > 16'(T_REBASE)) gate_q <= 1'b1;
            if (tmr == 16'(T_REBASE + 1)) tmr <= 16'(T_REBASE + 1);   // held: no wrap in lock
            if (w_end && !w_good && w_bad1) begin
              // two failing windows: relock from the kept codes as after a return
              st <= S_RET;
              sub <= 3'd2;
              tmr <= '0;
              lock_q <= 1'b0;
              gate_q <= 1'b0;
              lol_q <= 1'b1;
            end
          end
          // loss: wait for REF (MISS low), then release the forces; the crystal runs again
          S_LOSS: begin
            if (miss_x) tmr <= '0;
            if (!rel_q && !miss_x && tmr >= T_REFBACK - 1) rel_q <= 1'b1;
            if (rel_q && !lost_x) begin
              rel_q <= 1'b0;
              tmr <= '0;
              if (cal_done) begin
                st <= S_RET;
                sub <= 3'd0;
                rebase_q <= 1'b1;
                ss_q <= 1'b1;
                fll_q <= 1'b0;
              end else begin
                st <= S_BAND;
                sub <= 3'd7;
              end
            end
          end
          // return: the sampling loop alone from the kept codes while the integrator is
          // re-based (R16), then DCC_HOLD released; no LOCK within 4 us of the return: step 4
          S_RET:
            if (sub == 3'd0) begin
              if (tmr == T_REBASE - 1) begin
                rebase_q <= 1'b0;
                sub <= 3'd1;
              end
            end else if (sub == 3'd1) begin
              hold_q <= 1'b0;
              sub <= 3'd2;
            end else if (w_end && w_good && w_good1) begin
              st <= S_LOCK;
              tmr <= 16'(T_REBASE);
              lock_q <= 1'b1;
              loss_q <= 1'b0;
              fll_q <= 1'b0;
            end else if (tmr == T_RET - 1) begin
              st <= S_HAND;
              tmr <= '0;
              ss_q <= 1'b0;
              fll_q <= 1'b1;
            end
          // calibration failed: VCTRL parked, loops off, CAL_FAIL until EN or RSTN
          S_FAIL: begin
            preset_q <= 1'b1;
            fll_q <= 1'b0;
            ss_q <= 1'b0;
            tmr <= '0;
          end
          default: st <= S_OFF;
        endcase
      end

      // register writes (B and G written here override the sequencer's)
      if (ctrl_q[2]) gate_q <= ctrl_q[3];
      else if (st != S_LOCK) gate_q <= 1'b0;
      if (WE)
        case (ADDR)
          3'd0: ctrl_q <= WDATA[3:0];
          3'd1: b_q <= (WDATA > 8'd15) ? 4'd15 : WDATA[3:0];
          3'd2: g_q <= (WDATA > 8'd3) ? 2'd3 : WDATA[1:0];
          3'd4: win_dcc <= (WDATA == 8'd0) ? 8'd1 : WDATA;
          3'd5: win_band <= (WDATA < 8'd4) ? 8'd4 : WDATA;
          3'd6: win_lock <= (WDATA < 8'd8) ? 8'd8 : WDATA;
          default: ;
        endcase
    end

  // ---- outputs: one writer each, LOSS's forces at the pins ----
  logic loss_x;
  assign loss_x     = loss_q | lost_x;
  assign LOSS       = loss_q | lost;
  assign BIAS_EN    = bias_q;
  assign DCC_RUN    = run_q;
  assign INT_RST    = irst_q;
  assign DCC_REBASE = rebase_q;
  assign DCC_HOLD   = hold_q | lost | MISS;
  assign B          = b_q;
  assign G          = g_q;
  assign PRESET     = preset_q;
  assign PSEL       = psel_q;
  assign FLL_EN     = fll_q & ~lost;
  assign SS_EN      = ss_q & ~lost;
  assign GATE       = gate_q & ~LOSS;
  assign LOCK       = lock_q & ~LOSS;
  assign LOL        = lol_q | lost;
  assign CAL_FAIL   = fail_q;

  always_comb
    case (ADDR)
      3'd0: RDATA = {4'd0, ctrl_q};
      3'd1: RDATA = {4'd0, b_q};
      3'd2: RDATA = {6'd0, g_q};
      3'd3: RDATA = {loss_x, lol_q | lost_x, lock_q & ~loss_x, fail_q, st};
      3'd4: RDATA = win_dcc;
      3'd5: RDATA = win_band;
      3'd6: RDATA = win_lock;
      default: RDATA = 8'd0;
    endcase
endmodule
