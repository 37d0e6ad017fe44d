// ------------------------------------------------------------------------------------------
// pll_model.sv -- behavioural analog side of the logic bench's loop
// ------------------------------------------------------------------------------------------
// The oscillator is a phase: f = fband[B] + kvco (VCTRL - VHALF), constant over each CKDIV
// cycle (32 oscillator cycles) and updated at its rising edge. The crystal gives REF on both
// of its edges; at each REF edge the sub-sampling detector reads the oscillator's phase, the
// PFD the divider edge's time against REF, and their pumps move VCTRL (a type-II loop of about
// 3 MHz and an FLL of about 0.5 MHz, damped near 1, as in the loop budget). Times in ns.
`timescale 1ns/1ps
module pll_model (
  input  logic       BIAS_EN,
  input  logic       PRESET,
  input  logic [1:0] PSEL,
  input  logic [3:0] B,
  input  logic [1:0] G,
  input  logic       FLL_EN,
  input  logic       SS_EN,
  output logic       CLK_XTAL,
  output logic       CKDIV,
  output logic       INDZ,
  output logic       PHOK,
  output logic       MISS
);
  localparam real VHALF  = 0.9;
  localparam real TAU_PR = 300.0;           // PRESET's settling of C1
  localparam real KP_SS  = 0.039;           // V/rad, proportional (R), G = 01
  localparam real KI_SS  = 5.0e-4;          // V/rad a REF cycle on C1 (4.2 uA/rad, 84 pF)
  localparam real KP_F   = 0.286;           // V/ns of PFD pulse beyond the dead zone
  localparam real KI_F   = 4.8e-3;          // V/ns a REF cycle
  // with the default dead zone the lock points (divider edge at 0, +-312, +-625 ps from REF)
  // lie inside it; 0.5 / 0.6 ns leave the one at 625 ps outside, where the FLL holds the loop
  // off PHOK's window until FLL_EN falls (docs/failures/logic-fll-holds-phase-off.md)
  localparam real W_PHOK = 0.15;            // rad of oscillator phase

  real t_dz = 0.7;                          // dead zone
  real t_indz = 0.8;                        // INDZ's window (above the dead zone)
  real fband [0:15];                        // Hz at VHALF
  real kvco = 76e6;                         // Hz/V
  real f_force = 0.0;                       // Hz; > 0 holds the oscillator there
  real leak = 0.0;                          // V/ns off C1 while no pump runs
  real vint = VHALF, vprop = 0.0, dv_pend = 0.0;
  real f = 3.2e9, per = 10.0;               // oscillator; CKDIV period
  real t_rise = 0.0;                        // last CKDIV rising edge
  real x_t0 = 5.0;                          // crystal edge grid: x_t0 + k 10
  real t_x = 5.0;                           // next crystal edge
  real te_prev = 0.0, te_c = 0.0;           // divider edge - REF; the PFD's accumulated
  real stop_len = 0.0, ret_phase = 0.0;     // a requested crystal stop
  bit  stop_req = 1'b0;
  real rise_skew = 0.0, fall_skew = 0.0;    // CLK_XTAL's edges after REF's (xbuf duty error)
  bit  ideal = 1'b0;                        // CKDIV ideal, ideal_off after each crystal edge
  real ideal_off = 0.0;
  bit  indz_low = 1'b0;                     // hold INDZ low
  int  phok_gap = 0;                        // > 0: PHOK low one REF cycle in phok_gap
  bit  phok_low = 1'b0;                     // hold PHOK low
  int  n_ref = 0;                           // REF edges
  int  n_ck = 0;                            // CKDIV rising edges
  real phase_last = 0.0;                    // sampled phase, cycles
  real g_gain;

  task automatic load_bands(input string path, input real shift_hz);
    int fd, b, r;
    string line;
    real v;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "pll_model: cannot open %s", path);
    b = 0;
    while (!$feof(fd) && b < 16) begin
      r = $fgets(line, fd);
      if (r > 0) begin                    // a comment line (#) reads no number
        if ($sscanf(line, "%f", v) == 1) begin
          fband[b] = v * 1e6 + shift_hz;
          b++;
        end
      end
    end
    $fclose(fd);
    if (b != 16) $fatal(1, "pll_model: %s holds %0d bands, not 16", path, b);
  endtask

  function automatic real clampr(input real x, input real lo, input real hi);
    return (x < lo) ? lo : (x > hi) ? hi : x;
  endfunction

  function automatic real vpre();
    return (PSEL == 2'd1) ? VHALF - 0.15 : (PSEL == 2'd2) ? VHALF + 0.15 : VHALF;
  endfunction

  function automatic real fosc();
    if (f_force > 0.0) return f_force;
    return fband[B] + kvco * (clampr(vint + vprop, 0.0, 1.8) - VHALF);
  endfunction

  // ---- oscillator and divider ----
  initial begin
    CKDIV = 1'b0;
    forever begin
      wait (BIAS_EN === 1'b1);
      t_rise = $realtime;
      while (BIAS_EN === 1'b1) begin
        // C1 over the cycle that ends here
        if (PRESET) begin
          vint = vint + (vpre() - vint) * (1.0 - $exp(-per / TAU_PR));
          vprop = 0.0;
          dv_pend = 0.0;
        end else begin
          vint = clampr(vint + dv_pend, 0.3, 1.5);
          dv_pend = 0.0;
          if (!SS_EN && !FLL_EN) begin
            vint = vint - leak * per;
            vprop = 0.0;
          end
        end
        f = fosc();
        per = 32.0e9 / f;
        if (ideal) begin
          f = 3.2e9;
          per = x_t0 + ideal_off + 10.0 * $ceil((t_rise + 5.0 - x_t0 - ideal_off) / 10.0) - t_rise;
        end
        CKDIV = 1'b1;
        n_ck++;
        #(t_rise + per / 2.0 - $realtime) CKDIV = 1'b0;
        #(t_rise + per - $realtime);
        t_rise = t_rise + per;
      end
    end
  end

  // ---- crystal and REF (both crystal edges); MISS 15 ns after the last REF edge ----
  initial begin
    CLK_XTAL = 1'b0;
    MISS = 1'b0;
    INDZ = 1'b0;
    PHOK = 1'b0;
    forever begin
      #(t_x - $realtime);
      if (stop_req) begin
        stop_req = 1'b0;
        MISS <= #(5.0) 1'b1;
        t_x = t_x + stop_len + ret_phase;
        x_t0 = t_x;
        #(t_x - $realtime);
        MISS <= #(0.2) 1'b0;
      end
      if (CLK_XTAL) CLK_XTAL <= #(fall_skew) 1'b0;
      else CLK_XTAL <= #(rise_skew) 1'b1;
      ref_edge(t_x);
      t_x = t_x + 10.0;
    end
  end

  // stop the crystal at its next edge for len ns; it returns ph ns later on a new grid
  task automatic stop_xtal(input real len, input real ph);
    stop_len = len;
    ret_phase = ph;
    stop_req = 1'b1;
  endtask

  task automatic ref_edge(input real tr);
    real c, ph, te, dte, e, s, tl, tn;
    bit ok;
    n_ref++;
    if (BIAS_EN !== 1'b1) return;
    g_gain = 0.75 + 0.25 * G;
    // the oscillator's phase at REF's edge, cycles from the last divider edge
    c = (tr - t_rise) * f * 1e-9;
    ph = c - $floor(c + 0.5);
    phase_last = ph;
    s = $sin(2.0 * 3.141592653589793 * ph);
    // the divider edge nearest REF's edge
    tl = t_rise - tr;
    tn = t_rise + per - tr;
    te = (-tl < tn) ? tl : tn;
    dte = te - te_prev;
    if (dte > 5.0) dte = dte - 10.0;
    if (dte < -5.0) dte = dte + 10.0;
    te_prev = te;
    te_c = FLL_EN ? clampr(te_c + dte, -10.0, 10.0) : te;
    e = (te_c > t_dz) ? te_c - t_dz : (te_c < -t_dz) ? te_c + t_dz : 0.0;
    if (!PRESET) begin
      vprop = 0.0;
      if (SS_EN) begin
        dv_pend = dv_pend - KI_SS * g_gain * s;
        vprop = vprop - KP_SS * g_gain * s;
      end
      if (FLL_EN) begin
        dv_pend = dv_pend + KI_F * e;
        vprop = vprop + KP_F * e;
      end
    end
    // INDZ just after the later of the two edges; PHOK 2-6 ns after REF's edge
    INDZ <= #((te > 0.0 ? te : 0.0) + 0.1) (ideal || (!indz_low && (te < t_indz) && (te > -t_indz)));
    ok = ideal || f_force > 0.0 ||
         ((ph < W_PHOK / 6.283185307179586) && (ph > -W_PHOK / 6.283185307179586));
    if (phok_low) ok = 1'b0;
    if (phok_gap > 0 && (n_ref % phok_gap) == 0) ok = 1'b0;
    PHOK <= #(2.0 + 4.0 * ((n_ref * 7) % 11) / 10.0) ok;
  endtask
endmodule
