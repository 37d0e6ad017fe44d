# div32: the input converter could not swing at 3.6 GHz at ss_hot

**Seen.** First cut of `blocks/div32.spice`: one 1/2 um inverter a tank side, a weak
cross-coupled pair between the two sides, a 2/4 um buffer to stage 1's clock. The bench
`fll_div32` (`signoff sim signoff/pll.toml fll_div32 --corner ss_hot`) gave
`div32_fmax_ghz = 3.2` against the required 3.6 GHz (4.0 GHz at tt). An exploratory transient at
3.6 GHz, ss_hot, in the designer's run folder showed the converter's output swinging only
0.06-1.04 V and stage 1's clock only 1.19-1.76 V: the TSPC stages never saw a clock.

**Cause.** The input inverter was too small for what it drove (the buffer plus the cross-coupled
pair, which fought it every half period); with the tank's 1 V differential sine its output could not
cross the buffer's threshold within half a period at the slow, hot corner.

**Fix.** A 1.5/3 um input inverter a side (the VCON side an identical dummy with the same load,
so the tank load stays balanced), the cross-coupled pair removed, a tapered 1/2 um then
2.5/5 um buffer to stage 1's clock. The same bench then gave `div32_fmax_ghz = 5.25` at ss_hot,
with the load on each tank side at 5.8 fF (`div32_cin_ff`, tt).
