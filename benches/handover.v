// handover: the bench's stand-in for the sequencer's step 4, used by the settle bench and the
// behavioural loop until the logic (pll_ctrl) exists. It is bench code, not the product's logic.
//
// From the start (handover: band kept, PRESET just released) FLL_EN is high. INDZ is sampled at
// each falling edge of REF (2.5 ns after the timing edge, never while the dead-zone pump's flag
// may move); after HOLD samples in a row with INDZ high, SS_EN rises and FLL_EN falls.
//
// The run's end: inwin is high while the detector's held voltage |SP - SN| is below a threshold
// that the bench sets well inside the lock criterion (a few ps of timing error); once it has
// been high for WIN samples in a row after SS_EN, the lock window is surely complete and DONE
// rises, and the bench's .control stops the run (the bench then finds the lock time from the
// waveforms with the real criterion). DONE also rises RUN REF cycles after SS_EN, or after MAXREF
// REF cycles in all (the settle row's 10 us), whichever comes first: the run's bounds by count.
`timescale 1ns/1ps
module handover #(parameter integer HOLD = 128, parameter integer WIN = 44,
                  parameter integer RUN = 400, parameter integer MAXREF = 1000)
                 (input wire ref_clk, input wire indz, input wire inwin,
                  output reg fll_en, output reg ss_en, output reg done);
  integer held = 0;
  integer after = 0;
  integer good = 0;
  integer total = 0;
  initial begin
    fll_en = 1'b1;
    ss_en = 1'b0;
    done = 1'b0;
  end
  always @(negedge ref_clk) begin
    total = total + 1;
    if (total >= MAXREF) done <= 1'b1;
    if (!ss_en) begin
      if (indz) held = held + 1;
      else held = 0;
      if (held >= HOLD) begin
        ss_en <= 1'b1;
        fll_en <= 1'b0;
      end
    end else begin
      after = after + 1;
      if (inwin) good = good + 1;
      else good = 0;
      if (good >= WIN || after >= RUN) done <= 1'b1;
    end
  end
endmodule
