# The logic's power from its flow: 3.80 mW against the 1.0 mW budget

The architecture gives the logic 1.0 mW, estimated by its flow. The flow's final report on the
routed, extracted pll_ctrl (`python3 benches/flow.py`, session of 2026-12-21, 3269 cells after
synthesis, 30 144 um2 placed) reads 3.80 mW at the typical corner (tt, 1.8 V, 25 C): 1.20 mW
in the flip-flops, 0.95 mW in the clock tree and 1.65 mW in the combinational logic (3.03 mW at
the slow Liberty, 1.60 V, 4.36 mW at the fast one, 1.95 V). It is the flow's own figure, at
OpenSTA's default activity (inputs 0.1 toggles a clock period, propagated through the logic);
no simulation's activity was read. No row of the limits file reads it: the power row is the
transistor loop's (18.79 mW at tt in the CI run of commit 2ca019b), and with 3.80 mW in place of
1.0 mW the total is still under 36 mW.

Cause: all 365 flip-flops are clocked on every edge, 272 on CLK_XTAL at 50 MHz and 93 on CKDIV
at 100 MHz. The tree and the flip-flops' clock pins alone, 2.15 mW, exceed the budget whatever
the data do. The combinational part is the default activity applied to the wide arithmetic of
the band search and trim (gray-to-binary conversions, 16-bit differences, the reach and K_vco
products), which in lock does not switch at that rate, so it reads high.

Fix, not yet made (the RTL is unchanged): gate the clocks of the registers that are idle once
the codes are kept (band search, trim, their snapshots and counts), so that in lock only the
lock windows, the counts they read and the loss detector run; and estimate with the activity of
the logic bench (a VCD of `make logic-bench` read by the flow's power report) instead of the
default.
