# The logic's setup at the slow corner with the kit's ripple adders

The first run of the flow (flow/run.sh, session of 2026-12-21, the platform's adder mapping)
missed setup at the slow Liberty (ss, 1.60 V, 100 C): -3.54 ns after the clock tree and -2.78 ns
after the flow's timing repair, 33 endpoints, on CLK_XTAL's 20 ns. The worst path ran from the
synchronised edge count through its gray-to-binary conversion, the window difference, the band
error and the reach product into the band-search state (sub), about 22 ns of logic; the flow
had mapped every adder to chains of the kit's half and full adder cells (ha, fa), which ripple.
The counts' own increments in ckdiv_mon rippled the same way and left 1.09 ns of CKDIV's 10 ns.

Fix: the flow leaves the adders to ABC (ADDER_MAP_FILE empty in flow/config.mk), with ABC's
target at CKDIV's 10 ns (ABC_CLOCK_PERIOD_IN_PS; the flow would otherwise read the SDC's first
period, 20, as picoseconds). On the synthesised netlist without wires the slow corner's slack
went from -6.26 to +4.34 ns (CLK_XTAL) and from 1.79 to 4.50 ns (CKDIV), for 3269 cells in
place of 2883; the routed design then met setup at every corner (1.45 ns at the slow corner,
`python3 benches/flow.py`).
