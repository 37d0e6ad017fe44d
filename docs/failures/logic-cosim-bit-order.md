# pll_ctrl through d_cosim: the vectors arrived bit-reversed

**Seen.** The first ngspice check of `benches/pll_ctrl_cosim.sv` (START=1, band 9) listed the
d_cosim ports in the order of the vector's indices, `[CLK_XTAL CKDIV RSTN INDZ PHOK MISS]` onto
`din[0]..din[5]` and `[o0 .. o20]` from `dout[0]..dout[20]`. At 0.5 us the deck read LOSS, CAL_FAIL
and SS_EN high and BIAS_EN low, although the same wrapper in Icarus alone, with the same inputs,
was in step 5 with BIAS_EN high and LOSS low.

**Cause.** ivlng maps a d_cosim port list onto a Verilog vector from its top bit down: the first
node of the list is `din[5]`, the first output node `dout[20]`. A `$monitor` inside the co-simulated
wrapper showed CLK_XTAL toggling `din[5]`; a mirror module (`dout` built from `din` at two offsets)
confirmed the order in both directions.

**Fix.** Decks list the vectors from the top bit down, `[d5 d4 d3 d2 d1 d0]` and `[o20 o19 ... o0]`
(with d0 = CLK_XTAL and o0 = BIAS_EN, as the fixed interface names them); the comment on the wrapper's
ports says so. The START=1 deck then locked at 2.39 us, lost lock on a MISS pulse at 3.0 us and relocked at
5.17 us, as the Icarus bench does.
