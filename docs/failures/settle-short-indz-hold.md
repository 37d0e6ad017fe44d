# Handover after 32 REF cycles of INDZ left the sampling loop outside its pull-in

Seen: `make model-loop HOLD=32` (the behavioural loop of model/ at tt, oscillator 20 MHz fast at
VPRE): the FLL brought the divider edge into its dead zone, INDZ held 32 REF cycles and SS_EN
rose at 3.0 us with VCTRL about 40 mV (2.5 MHz at 64 MHz/V) from 3.2 GHz. The sampling loop,
whose lock-in range is about its crossover (K_d R K_vco, 2 MHz), slipped cycles and had not
locked when the run ended at 4.5 us.

Cause: INDZ only says that the divider edge stayed inside a window for a number of cycles, so
it bounds the frequency error by 2 t_window f / (HOLD T_ref): with INDZ's threshold just above
the pump's dead zone (0.55 ns, so that INDZ is high whenever the pump is silent: the second
review's case on INDZ) and HOLD = 32, that bound is 11 MHz. Inside the dead zone the FLL does
not correct frequency at all, so what is left when INDZ first holds is whatever the last kick
at the dead zone's edge left.

Fix: HOLD = 128 REF cycles (bound 2.8 MHz, and in practice the FLL's residual is well inside
it): `make model-loop` (HOLD=128) locks at 4.67 us, VCTRL within 4 mV of its final value at
handover. The settle bench uses 128 (benches/settle.py); the logic's hold count (the
sequencer's step 4, WINDOWS register) takes the same default when the logic is built.
