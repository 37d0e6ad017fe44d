# outbuf: the gate's retiming path could not settle inside half a clock period

**Seen.** Successive cuts of the output bench (`signoff sim signoff/pll.toml outbuf --corner tt`,
and exploratory decks in build/work/vco/ob): extra output pulses while the gate was closed,
CLKOUTP/N stuck toggling, EN and ENB held at intermediate levels (0.8-1.2 V) by the latch's
keeper, and narrow first pulses (down to 74 ps, 24 %) at the 32 opening phases.

**Cause.** Three things, found in turn.
1. A TSPC second flip-flop feeding a latch clocked with the flip-flops' clock: the TSPC's
   precharge and output glitches at the start of CK low passed the open latch before the
   gating NAND/NOR were masked (their clock arrives two inverters later).
2. Minimum-size clocked inverters driving fan-outs of 5-10: from the flip-flops' clock edge
   to EN at the gates took ~180 ps at tt, more than the half period (156 ps).
3. The latch's keeper was weak, so the gates' Miller coupling moved EN/ENB during CK high.

**Fix.** The second flip-flop is a static C2MOS master-slave with complementary outputs; the
latch is clocked three inverters after the converter and the gates four, so it opens one gate
before the gates are masked and closes one gate before they unmask, and the flip-flop-to-gate
path has T/2 plus three gate delays (which scale with the corner like the path); the chain is
sized at fan-out ~3 and the keeper is as strong as the latch's input side (they are never on
together). The clock transistor of each NAND/NOR stack sits at the rail, so the first pulse
after opening is as wide as the rest.

**Seen later (ss_hot).** With those fixes the ss_hot run counted 223 CLKOUTP pulses against 193
on CLKOUTN: at each closing, CLKOUTN stopped a cycle before CLKOUTP. The master's output
inverter (m2 = not m2b, 1/2 um driving the 9 um slave) delivered m2 after the slave closed, so
the slave's s2b followed a cycle after s2. **Fix:** that inverter is 3/6 um; the bench now also
prints pn_pulse_diff (CLKOUTP pulses minus CLKOUTN pulses), 0 at all five corners.
