# Review table

One row per finding of "nepheline: design review of the plan" (R1-R12 on the first plan, R13-R22
on its revision 2), per case of the second review of the plan (C1-C3) and per row added after
revision 3: the test or run that shows it, its figure now and its state (shown, missed, open, or
not built yet with the issue that builds it). Each figure names the run that made it; "signoff sim ... BENCH --corner C" stands for
`signoff sim signoff/pll.toml BENCH --corner C`, run on the schematic unless the row says
"extracted" (the drawn cell sspd_cp, `signoff/sspd_cp.toml`, or pll.toml with the cell's layout
key in a run folder's copy).
Figures from runs made while this machine carried 8-25 concurrent simulations say so where their
CPU time matters.

## First plan

| finding | what must be shown | test or run | figure now | state |
|---|---|---|---|---|
| R1 corrector drift in lock | VC droop over a long hold at ss_hot; DCC_HOLD released at LOCK | `signoff sim ... dblhold --corner ss_hot` (an operating point reading each held node's leakage as a current); `make logic-bench` | VC droops +3.0e-5 mV/ms at ss_hot with the reset switch's junctions, the plates' difference 0.0063 mV/ms: a 200 us hold costs 1.5e-4 ps of T1 - T2 (`signoff sim ... dblhold --corner ss_hot`, session of 2026-12-24); the logic releases DCC_HOLD after LOCK, after a 32-cycle re-base (logic bench check "DCC_REBASE after LOCK, before DCC_HOLD falls") | shown on the kit's models, which carry no junction area on the devices (the deck adds stand-in junctions); extraction may differ |
| R2 band search lands short | overlap at every corner; nearest-band landing | `signoff sim ... vco --corner C` (band_overlap); `make logic-bench` | overlap met at every corner (vco bench, now read with the slow nodes settled); the logic keeps the band nearest 3.2 GHz over ten shifts of the band table by a tenth of a step (logic bench, 10 of 10) | shown |
| R3 FLL strength, INDZ handover | lock from handover, FLL then sampling loop | `signoff sim ... fll --corner C` (indz_covers_dead_zone); model (`make model`) | indz_silent_low_cycles 0 at every corner and at four extra corners (docs/corners-extra.md); in the model the FLL measures t_dz 600 ps and I_dz 438-455 uA at tt | shown |
| R4 loss drains VCTRL, relock fights the divider | relock from kept codes after 10 us and 1 ms losses | `make logic-bench`; `signoff sim ... model --corner C` (relock_us) | logic bench: B, G kept, SS_EN alone back 0.39 us after the return, FLL_EN off, LOCK 1.99-2.79 us after 10 us losses at 8 phases; leakage into VCTRL 0.016 nA at tt (model fit) | shown in the logic bench; the model's relock row: see R19 |
| R5 filter and loop-gain trim | trimmed loop gain over the corners | `signoff sim ... model --corner C` (bandwidth, peaking); `make logic-bench` | G from the counted K_vco: 01 at tt, ss_hot, sf_hot, fs_cold, 10 at ff_cold; bandwidth 2.99-3.79 MHz, peaking 0.76-1.00 dB over the five corners (model bench, CI run of commit 7b561d1); logic bench: G as expected for K_vco 50/64/76/100 MHz/V | shown |
| R6 loss detector on the crystal's edges | false losses with CKDIV swept +-1 ns | `make logic-bench` | CKDIV swept +-1 ns around the crystal's edges in 50 ps steps, with 0.3 ns of crystal-buffer skew on either edge: no false loss | shown |
| R7 GATE synchronised, one writer | narrowest output pulse over 32 gate phases; one writer per output | `signoff sim ... outbuf --corner C`; `signoff sim ... outtank --corner C`; `make logic-bench` | gate_pulse 46.45-48.93 %; on the oscillator's own tank 46.26-49.01 %, 44.78 % at ss_hot at -40 C (CI run of commit 449f4db); each output from one register | shown |
| R8 sampling on REF's rising edge | sampling instant after REF's rising edge | `signoff sim ... sspd --corner tt`; loop bench | the main switches open 138.8 ps after REF's rising edge at tt on the schematic of sspd_cp, 220.9 ps on its extraction (pll.toml with the cell's layout key, run folder copy; PULSE 0.73-1.96 ns after REF there, REF high 2.87 ns); the dummy's load step 0.50 fF extracted, 0.83 fF schematic (session of 2026-12-21, the cell before the pump's redraw, which changed no sampler device) | shown (schematic and extracted) |
| R9 toggle skew | dt_ps and T's high-minus-low at sf_hot and fs_cold | `signoff sim ... doubler --corner C --at duty=D` | dt_ps -3.45 to +2.68 ps over the five corners and duties 0.45-0.55, with the bias block (CI run of commit 65c3e1c); t_hl_ps -230 ps at tt: the toggle's buffers are deliberately asymmetric and the bridge times only T's and TB's falling edges | shown |
| R10 integrator runs on in a loss | 0.2 us crystal stop and release, the crystal frozen at a peak, at its trough and its swing dying to its mean | `signoff sim ... dblloss --corner C --at stop=S --at duty=D` | MISS 15.3-28.6 ns after REF's last rising edge with REF held high (rows miss_ref_held_high); the integrator's watchdog replays its overrun and parks the bridge (session of 2026-12-23; before: no MISS with REF held high) | shown |
| R11 lock window N = 31 against 32 | oscillator at 3.1 GHz: no LOCK | `make logic-bench` | no LOCK with the oscillator at 3.1 GHz | shown (logic bench) |
| R12 simulation plan fits CI | each bench's time; the whole CI run | README; `.ci/run` | see R17 | superseded by R17 |

## Revision 2

| finding | what must be shown | test or run | figure now | state |
|---|---|---|---|---|
| R13 sampling loop slipped after handover at ss_hot | lock at every corner; acquisition from many states | `signoff sim ... settle --corner C`; `signoff sim ... model --corner tt` (cold start); `make logic-bench` | settle (transistor blocks, fitted oscillator, logic deciding LOCK) from VCTRL +1 MHz and ~100 ps of phase error with the FLL on: LOCK 2.385 us at tt, ss_hot, ff_cold and sf_hot, 3.185 us at fs_cold (one failed window) (CI run of commit 7b561d1, as in that of c075fe4: the redrawn pump's schematic, 30 ps steps; at 40 ps the held voltage and the locked phase were the simulator's and fs_cold never locked, docs/failures/settle-time-step-40ps.md); the FLL can hold the loop off its lock point where that point lies outside the dead zone, so two trapped windows (count right, INDZ held, PHOK low) turn FLL_EN off and the sampling loop settles alone: the model's cold start at tt locks at 110.37 us (CI run of commit 7b561d1; was never), the logic bench's start with a 0.5 ns dead zone locks (docs/failures/logic-fll-holds-phase-off.md) | shown at every corner |
| R14 toggle's keeper-driven edge carries the mismatch | 20 samples at duty 0.45 and 0.55 | `signoff sim ... doubler --corner tt --at duty=0.45 --samples 20` | no keeper left in the timing path; single-device runs put the integrator's first sink and source cascodes (XKP1 9.1, XCP1 5.5 ps per sigma) and NAND3 pfets (XGP1 6.4) on top; widened (2.1, 1.8, 1.4): 20 samples at tt, duty 0.45, sigma 6.74 ps (3 sigma -20.4/+20.0 ps), 10 at 0.55 sigma 6.93 ps, against 22.0 and 21.2 ps in the CI run of commit 1b8e6d0 (session of 2026-12-21); with the bias block in the bench, sigma 8.08 and 7.26 ps (CI run of commit 65c3e1c) | missed (pending adjacent_period_mismatch; next: chop the bridge's sense) |
| R15 bandwidth near the top of its window | bandwidth and peaking at every corner | `signoff sim ... model --corner C` | K_d 3.87 uA/rad at G = 01 in the loop's conditions at tt (sspd_cp's schematic, the redrawn pump): bandwidth 3.282 MHz, peaking 0.785 dB at tt, 2.988-3.792 MHz and at most 1.003 dB over the corners (CI run of commit 7b561d1) | shown (centred near 3.4 MHz) |
| R16 integrator state after a loss | dblloss at every corner | `signoff sim ... dblloss --corner C --at stop=S --at duty=D` | the replay keeps the plates' state and the corrector resumes five pairs after the integrator: dt_worst_ps after a peak stop (duty 0.55) -6 tt, -4 ss_hot, +10 ff_cold, +7 sf_hot, -4 fs_cold; after a trough stop (0.45) +8, +10, -10, -4, +8; after a swing dying to its mean (0.45) -30, +4, -46, -16, +5 (CI run of commit cc71331; before, -1757 to -2412 after a peak stop); DCC_REBASE unused; docs/failures/doubler-stop-overrun-replay.md | shown at a peak and a trough stop; missed for the dying swing (pending dcc_loss_release_dying); fails for a stop of 18-36 ns at tt whose edges come back during the replay, which no bench runs (pending integrator-replay-short-stop) |
| R17 CI took 111 of 120 minutes | the CI run's wall time; each bench's CPU time | `.ci/run` on a clean clone; README | 118.2 minutes for commit 5ea141f (7089 s, started 06:13 on 2026-12-26; spec 5602 s, faults 1454 s); 131.1 minutes for commit 6bced54 (7865 s, started 03:48 on 2026-12-26; spec 6116 s, faults 1719 s; over CI's 120 minutes; the circuits and benches of cc71331 but for sspd_cp's drawn npc, dblstart 825-1135 s wall, cause not looked into); 107.8 minutes for commit 59431cc (6467 s, started 14:43 on 2026-12-24; spec 4900 s, faults 1523 s; the circuits and benches of cc71331, its runs slower, dblstart 718-872 s wall against 556-697 s, cause not looked into); 89.7 minutes for commit cc71331 (5380 s, started 07:35 on 2026-12-24; spec 4071 s, faults 1287 s; dblstart's runs 556-697 s wall); 104.9 minutes for commit 61a9eea (6295 s, started 23:22 on 2026-12-23; spec 4755 s, faults 1515 s: dblstart's 15 runs of 723-860 s began 43 minutes in); 65.8 minutes for commit 7fa49c9 (3949 s, started 07:26 on 2026-12-23; spec stage 2661 s, faults 1242 s: the model bench runs the loss deck at each corner, 162-220 s, and the fault that misses the bandwidth reruns it at five corners; doubler runs 59-173 s wall); 44.5 minutes for commit 65c3e1c (spec 2159 s, faults 491 s), 42 minutes for commit 449f4db, 115 minutes for commit c075fe4 with the locked rows in their earlier order. Six recorded attempts (settle's bypass and step, the loop's bypass and step, the doubler's bypass, dblloss's 100 ps step, which was kept; KLU for the sparse solver in the doubler's decks, session of 2026-12-26: 26 % less time on 0.3 us of dblstart at tt, but at tt the doubler bench read 0.24 and -0.29 ps against -1.2 and -0.79 ps at duty 0.45 and 0.5 and failed its settled check at 0.55, dblloss read 9 and -28 ps against 8 and -30 ps, dblstart 0, -2 and -1.64 ps against 0, -2 and -1.09 ps, beside rows that sit at their limits at other corners: dropped, docs/failures/ci-time-doubler-klu.md) | missed (pending ci-time) |
| R18 the drawn cell was the detector alone | sspd_cp drawn, extracted, in the loop | `make layout`; `signoff run signoff/sspd_cp.toml`; `signoff sim <copy of pll.toml with the layout key> lockdet --corner C` | layout/sspd_cp.py draws the detector and pump as one cell (3194 um2 after the pump's redraw; the SN half the SP half mirrored): DRC 0 in the kit's manufacturing-rule KLayout deck and in Magic's, LVS matched, PEX; a planted missing via under the hold capacitors fails LVS (`signoff run signoff/sspd_cp.toml`, session of 2026-12-21, 16:05). In the loop: with pll.toml's layout key (a run folder's copy) the model bench at tt meets its rows (bandwidth 3.366 MHz, relock 3.34 us) and the spur bench gives -92.8 / -57.6 dBc at tt, but lockdet's window misses the extracted cell's balance point at ss_hot and sf_hot (phok_window 0.064 and 0.054 rad, phok_reject 0.329 and 0.336 rad; session of 2026-12-21), so pll.toml keeps the schematic | drawn and extracted; not yet in the loop (pending sspd_cp-in-loop) |
| R19 after a return LOCK could not see INDZ | PHOK from the held SP - SN; LOCK on counts and PHOK | `signoff sim ... lockdet --corner C`; `make logic-bench`; `signoff sim ... settle --corner C`; `signoff sim ... model --corner C` | the pump's balance point followed VCTRL (0.76 V over 0.4-1.4 V at tt), so at tt's lock VCTRL the held SP - SN sat at the window's edge; with cascoded steering it stays within ~50 mV over 0.4-1.1 V at every corner and lockdet's window (-0.20..+0.17 V at tt) is centred on it: lockdet rows met at five corners (the cell's own sampler holding SP - SN; nearer edge 0.104 (sf_hot)-0.194 rad, farther up to 0.289 rad at fs_cold), LOCK in the settle bench at five corners, relock 3.34-4.14 us in the model (CI run of commit c075fe4; docs/failures/sscp-balance-follows-vctrl.md); above VCTRL 1.15 V at the hot corners the balance still rises (three attempts on a copy, session of 2026-12-21) | shown; open above VCTRL 1.15 V at the hot corners (pending pump-balance-vctrl) |
| R20 sampling loop alone must pull in after a return | relock at ss_hot, 1 ms, 8 phases | `signoff sim ... model --corner ss_hot` | lock-in range K_d R K_vco 1.27 MHz at tt, 1.67 MHz at ss_hot, against the 1 ms droop's 0.9 MHz; pull-in is one-sided (the pump's net -1.8 to -2.2 fC a cycle while the detector beats) (the runs of docs/failures/model-pull-in-ss-hot.md, before the pump's redraw); relock after 10 us and 1 ms losses at 8 return phases 3.34 us at ss_hot, 3.34-4.14 us over the corners (model bench, CI run of commit 7b561d1) | shown in the model, its returning reference carrying the doubler's release after a peak stop: worst relock 4.14 us at tt and sf_hot (at sf_hot 3.34 us with ideal edges), 3.34 us at the other corners (CI run of commit 7fa49c9; docs/failures/model-pull-in-ss-hot.md) |
| R21 pump sized on a gain the loop does not see | K_d of detector and pump together, driven through the tank's impedance at the swing, every load | `signoff sim signoff/sspd_cp.toml kd --corner C` (extracted; `--schematic` for the schematic) | the first drawn cell missed at -40 C (extracted ff_cold 2.391, fs_cold 1.703 uA/rad): the pair's sources, lifted by the tracked swing's peaks, came back on 10 uA tails too slowly. Redrawn with 20 uA tails, four-unit diode loads and a 2 x 32 um degeneration: extracted tt 3.929, ss_hot 3.232, ff_cold 4.206, sf_hot 3.183, fs_cold 3.584 uA/rad (`signoff run signoff/sspd_cp.toml`, CI run of commit 7b561d1; four attempts in docs/failures/sspd_cp-kd-cold-corners.md) | shown (met at every corner, extracted), on the kd fit's phase subsets (pending kd-fit-phase-subsets) |
| R22 duty-cycle loop twice as fast as its values | step response against the linear model | `signoff sim ... dblstep --corner tt,ss_hot --at duty=0.45` | the factor was the corrector: its pair B had half pair A's tail current, so k climbed from 2.1 to 5.8 over the plates' range; now k = 1 (twin pairs), decay from reset 212 ns at tt (its own gains' model 258 ns, design values 341 ns), 253 ns at ss_hot; near the operating point 410 ns, about 0.39 MHz, below the sampling loop's 3 MHz; corrector noise 155 uV rms on VC at 45 % duty, 59 fs in the jitter budget | shown; the late part of the decay from reset is faster than its gains predict (126 against 159 ns), not explained |

## Cases of the second review

| case | what was checked | run | figure | state |
|---|---|---|---|---|
| C1 LOSS cleared only by LOCK | once crystal edges and REF are back the sequencer releases LOSS's force on SS_EN and DCC_HOLD, keeps GATE and LOCK low until lock is proven | `make logic-bench` (checks "SS_EN back while LOSS still holds GATE and LOCK", "GATE low until LOCK") | met at 8 return phases, after a 1 ms loss and with a 0.3 V droop (fallback to step 4, LOCK 9.19 us after the return) | shown |
| C2 integrator state after a loss | stop and return | `signoff sim ... dblloss --corner C` | as R16 | as R16 |
| C3 FLL resting between t_dz/2 and t_dz | INDZ high whenever the pump is silent | `signoff sim ... fll --corner C` | indz_silent_low_cycles 0 at every corner | shown |

## Rows added after revision 3

| row | what must be shown | run | figure | state |
|---|---|---|---|---|
| adjacent_period_start | T1 - T2 from a discharged hold capacitor through the logic's reset release, five corners, three duties | `signoff sim ... dblstart --corner C --at duty=D` | -8 to +4 ps (CI run of commit cc71331; ff_cold's -8 reads 0 at 10 ps steps); before the fixes -9164 to +6768 ps, or no REF edge | shown |
| dcc_start_vc | VC at the start-up release, hold capacitor discharged, five corners, three duties | `signoff sim ... dblstart --corner C --at duty=D` | 6.9 to 22.6 mV (CI run of commit cc71331); before the fix -947 to -855 mV, no REF edge | shown |
| vco_start, vco_start_cold | every band starts from rest, five corners and ss_hot at -40 C | `signoff sim ... vcostart --corner C` | least peak 0.342-0.910 V; 0 before the fix (session of 2026-12-22) | shown |
| adjacent_period_bias_block | T1 - T2 with the bias block's currents, sf_hot, duty 0.45 | `signoff sim ... doubler --corner sf_hot --at duty=0.45` | -3.45 ps (CI run of commit 65c3e1c); -11.25 before the fix | shown |
| dcc_loss_release_trough, dcc_loss_release_dying, miss_ref_held_high, relock_doubler_release | stops at the trough and as a swing dying to its mean; relock carrying the release | `signoff sim ... dblloss`, `... model --corner C` | trough -10..+10 ps; dying -46..+5 ps; MISS 15.3-28.6 ns; relock 3.34-4.14 us (CI run of commit cc71331) | shown; dying missed |
