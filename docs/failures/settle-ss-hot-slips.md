# Settle bench: the sampling loop slips cycles after the handover at ss_hot (open)

**Seen.** `signoff sim signoff/pll.toml settle --corner ss_hot`: the FLL held INDZ for 128 REF
cycles and handed over at 2.40 us with CKDIV at 100.0136 MHz (the oscillator 0.44 MHz fast).
The timing error at REF's edges was 266 ps at SS_EN (the sampling instant is ~190 ps after REF
at ss_hot) and then grew by 1 to 10 ps a cycle: 400 cycles later it had run through about eight
oscillator periods. VCTRL, 1.025 V at the handover, fell to ~1.00 V within the first 20 cycles and
then hunted +-15 mV there: the oscillator ran ~2 MHz slow and the detector's output beat. No lock
by the end of the run (6.40 us). At tt, sf_hot and ff_cold the same bench locked 0.6-1.4 us after
the handover.

**Cause (not yet shown).** The sampling loop starts from whatever oscillator phase the FLL left
(the FLL places the divider's edge within its dead zone, some +-1.6 oscillator periods), so its
first pump pulses can be at the detector's peak. At ss_hot the detector's gain is lower (0.81
V/rad against 0.91 V/rad at tt, loop bench) and the pump's K_d lower too (sscp bench: -19 %), while
K_vco is higher; the loop's damping and pull-in there have not been worked out. The loop-gain trim
of the architecture sets G from K_vco alone and would lower G at ss_hot.

**Next.** Work out the sampling loop's pull-in at each corner from the block benches (K_d, the
detector's characteristic, K_vco) with the behavioural model; run the settle bench from several
handover phases at ss_hot; then choose between a G trim that sees K_d, a pull-in aid at SS_EN
(the FLL kept on, with its dead zone, for some cycles) and the filter's values.
