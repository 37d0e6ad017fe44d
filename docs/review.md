# Review table

One row per finding R1-R12 of "nepheline: design review of the plan", with the test or run that
shows it, its figure now and its state: shown, missed, or not built yet (with the issue that
builds it). Figures name the run that made them.

The cases of the second review of the plan (the issue "Cases from a second review of the plan")
follow as C1-C3.

| finding | what must be shown | test or run | figure now | state |
|---|---|---|---|---|
| R1 corrector drift in lock | VC droop over a 200 us hold at ss_hot; dt after release | doubler bench with a long hold | - | not built yet: comes with the logic issue (DCC_HOLD sequence) |
| R2 band search lands short | overlap at every corner; nearest-band landing | `make bench B=vco CORNER=tt` (signoff row band_overlap) | overlap 78.9 % at tt (band_overlap >= 30), 61.7 % at ss_hot, the least; range 2.878-3.532 GHz at tt | shown |
| R3 FLL strength, INDZ handover | lock from handover, FLL then sampling loop | `make settle CORNER=tt` (signoff row lock) | lock_us 3.005 at tt (handover 2.419 us), 3.115 at sf_hot, 3.645 at ff_cold; ss_hot: no lock by the run's end at 6.40 us (the sampling loop slips after the handover) | shown at tt; missed at ss_hot (pending row lock, docs/failures/settle-ss-hot-slips.md) |
| R4 loss drains VCTRL | relock after 10 us and 1 ms losses | model bench | - | not built yet: model and logic issues; pump leakage is measured now (sscp bench leak_na, fll bench leak_na) |
| R5 filter and loop-gain trim | R 8 kOhm, C1 80 pF, C2 4 pF in blocks/lpf.spice; G steps x0.75/1/1.25/1.5 in blocks/sscp.spice | `make bench B=sscp CORNER=tt` | R 8 kOhm, C1 80 pF, C2 4 pF in blocks/lpf.spice; K_d 3.24/4.26/5.24/6.23 uA/rad for G = 00..11 at tt (x0.76/1/1.23/1.46); K_d moves -19 to +8 % over the corners | shown at tt (values and steps); holding K_d K_vco within 12.5 % over corners is the logic's trim (logic issue), from K_vco counted at each corner |
| R6 loss detector sampling the crystal | false losses with CKDIV swept +-1 ns | logic bench | - | not built yet: logic issue |
| R7 GATE synchronised, one writer | narrowest output pulse over 32 gate phases, every corner | `make bench B=outbuf CORNER=tt` (signoff row gate_pulse) | min_pulse_pct 46.9 % at tt, 44.1 % at sf_hot, the least (limit 40) | shown |
| R8 sampling on REF's rising edge | sampling instant against REF's rising edge | `make bench B=sspd CORNER=tt` (sample_delay_ps) | sample_delay_ps 151.7 at tt (122-191 over the corners): the sampling instant after REF's rising edge, a static offset; kpd 1.39 V/rad | shown |
| R9 toggle skew | dt_ps and T's high-minus-low at sf_hot and fs_cold, duty 0.45/0.55 | `make doubler DUTY=0.45 CORNER=sf` (signoff row adjacent_period) | dt_ps 1.4 (duty 0.45) at tt; -3.6..1.8 at sf_hot and -2.0..2.7 at fs_cold over duty 0.45-0.55; T's high minus low time -336 ps (tt), -392 ps (sf_hot), corrected by the loop | shown (signoff sim ... doubler at each corner, 2026-12-20) |
| R10 integrator runs on in a loss | 0.2 us crystal gap and release | doubler loss bench (dblloss) | dt_worst_ps 5417 at tt (MISS after 16.2 ns, VC steps 75 mV at the release); 4275-7728 ps at the other corners, and at fs_cold REF does not come back within the run (make check) | missed: row dcc_loss_release on signoff/pending (case C2) |
| R11 lock window N=31 vs 32 | oscillator forced to 3.1 GHz: no LOCK | model bench | - | not built yet: logic and model issues |
| R12 simulation plan fits CI | each bench's wall time at one corner; the whole CI run | README's bench table; `.ci/run` | loop 26.5 min and settle 35.5 min at tt, each block bench 1-6 min; the whole CI run over 100 minutes (the settle runs that do not lock go on to 6.4 us, ~70 min each) | missed: the target is 45 minutes; next, end a settle run early once it slips, and cut the loop bench's three pll runs |

## Cases of the second review

| case | what was checked | run | figure | state |
|---|---|---|---|---|
| C1 LOSS cleared only by LOCK | the sequencer releases LOSS's force on SS_EN, FLL_EN, DCC_HOLD once crystal edges and REF are back, and keeps GATE and LOCK low until lock is proven | - | - | not built yet: a rule in the logic's description (README, "Logic to come"); on signoff/pending under logic |
| C2 integrator state after a loss | stop-and-return case of the doubler | `signoff sim signoff/pll.toml dblloss --corner tt` (row dcc_loss_release) | dt_worst_ps 5417, dt_release_ps -3110, dt_end_ps 3.7 (0.8 us after the release) | still open, listed: pending row pll:spec:dcc_loss_release; the fix tried is in docs/failures/doubler-crystal-stop-release.md |
| C3 FLL resting between t_dz/2 and t_dz | INDZ high whenever the pump is silent, at every corner; handover hold lengthened | `make bench B=fll CORNER=...` (indz_silent_low_cycles, indz_margin_ps); `make model-loop HOLD=32` against HOLD=128 | indz_silent_low_cycles 0 at all five corners (row indz_covers_dead_zone); t_dz 421-741 ps and INDZ's threshold 530-950 ps over the corners; `make model-sweep` (HOLD 128): 12 of 12 starting states lock, the latest at 3.655 us | fixed: INDZ's threshold sits above the pump's dead zone at every corner, the hold is 128 REF cycles; the transistor settle bench runs from one starting state (its cost), the behavioural loop from twelve |
