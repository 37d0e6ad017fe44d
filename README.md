# nepheline-clock

A 3.2 GHz sub-sampling PLL with a complementary LC oscillator on SKY130 at 1.8 V (±5 %,
−40 to 105 °C), the clock IP of the PHY of a wide stacked-memory interface. A 50 MHz crystal
feeds it through a dual-edge reference doubler with a duty-cycle correction loop (after the
dual-edge doubling thesis, "Feasibility Study of Frequency Doubling using a Dual-Edge Method",
chapters 3 and 4); a differential sub-sampling detector compares the oscillator with the
100 MHz reference and drives a pulsed transconductance pump into a passive poly/MIM filter; a
frequency-locked helper (TSPC divide-by-32, PFD, dead-zone pump) keeps the loop off harmonics;
a clocked window comparator flags phase lock; a CML-to-CMOS buffer with a glitch-free gate
drives the outputs. Every analog block is a hand-written transistor subcircuit on the kit's
devices; the sequencer, loss detector and registers are SystemVerilog (`rtl/pll_ctrl.sv`), run
in ngspice through d_cosim. The detector and pump are one drawn cell, `sspd_cp`
(`layout/sspd_cp.py`), signed off on its own (`signoff/sspd_cp.toml`: DRC, LVS, extraction and
its gain row); the logic runs through OpenROAD-flow-scripts on sky130hd (`flow/`). The
datasheet, `docs/datasheet.md`, is written by `make datasheet` from a sign-off run's reports.

```
            ┌──────┐ CLK_XTAL                                    ┌────────────┐
 XTAL ───┬─►│ xbuf ├────────────────────────────────────────────►│ logic      │◄── CKDIV, INDZ, PHOK, MISS
 50 MHz  │  └──────┘                                             │ (pll_ctrl) │──► B, G, PRESET, PSEL, enables,
 sine    │  ┌─────────┐ REF 100 MHz  ┌─────────┐         ┌─────┐ └────────────┘    DCC_HOLD, DCC_REBASE, GATE, LOCK, LOL
         └─►│ doubler ├─────┬───────►│ sspd_cp ├────────►│ lpf ├── VCTRL ──►┌──────────┐ VCOP/N  ┌────────┐
            └─────────┘     │        └──▲─┬────┘         └──▲──┘            │ vco+coil ├────┬───►│ outbuf ├─► CLKOUTP/N
                            │           │ └► lockdet ► PHOK │               └──────────┘    │    └────────┘
                            │           └──────── VCOP/N ───┼────────────────────────────────┤
                            │        ┌─────┐  ┌──────┐      │                ┌───────┐      │
                            └───────►│ pfd ├─►│ dzcp ├──────┘                │ div32 │◄─────┘
                                     └──▲──┘  └──────┘                       └───┬───┘
                                        └──────────────────── CKDIV ─────────────┘
 bias ──► IB_*, VHALF, VPRE to every block
 doubler = dbl_slicer ► dbl_toggle ► dbl_integrator ► dbl_corrector ► back to the slicer
```

## Results

The loop's rows are judged on the schematics of the blocks, the drawn detector and pump
included (pending sspd_cp-in-loop); the cell's own row, detector_gain, on its extraction.
`make check` (CI) runs every bench that a row reads at every corner, and its reports
(`build/signoff/pll/report.json`, `build/signoff/sspd_cp/report.json`, `spec/values.csv`) are
the reference. The figures come from the CI run of commit 2ca019b (`.ci/run` on a fresh clone,
started 12:22 on 2026-12-21), unless a row names another run; "merged" marks figures of
`signoff sim signoff/pll.toml BENCH --corner C` runs of that session on the merged cell, and
"before" the CI run of commit 5ccb5a8, which had the separate detector and pump with wire loads.

| row (specification) | limit | tt | other corners | run | state |
|---|---|---|---|---|---|
| in_lock_typical, in_lock `loop.phase_spread_ps` | <= 20 ps | 5.597 ps | ss_hot 5.797, ff_cold 2.693, sf_hot 7.115, fs_cold 1.526 ps | `loop` | met |
| power `loop.power_mw` | <= 36 mW | 18.79 mW | (tt only; 21.03 mW at ff_cold) | `loop` | met |
| loop_count, loop_correction_sign (project) | 0 edges off; 1 | 0; 1 | 0; 1 at every corner | `loop` | met |
| lock_typical, lock `settle.lock_us` | <= 10 us | 3.185 us | ss_hot 2.385, ff_cold 3.185, sf_hot 2.385 us; fs_cold no LOCK within 410 REF cycles | `settle` | met at tt; missed at fs_cold (pending) |
| model_agreement `settle.model_error_pct` | <= 20 % | 28.30 % (8.16 % before the merge) | ss_hot 12.28, ff_cold 17.34, sf_hot 6.30 %; fs_cold 21.51 % printed without LOCK | `settle` | missed at tt and fs_cold (pending) |
| bandwidth `model.bandwidth_mhz` | 2-5 MHz | 3.240 MHz | ss_hot 3.702, ff_cold 2.812, sf_hot 3.270, fs_cold 2.494 MHz (merged) | `model` | met |
| peaking `model.peaking_db` | <= 2 dB | 0.774 dB | ss_hot 0.960, ff_cold 1.046, sf_hot 0.753, fs_cold 0.889 dB (merged) | `model` | met |
| relock `model.relock_us` | <= 5 us | 3.340 us | ss_hot and sf_hot 3.340, ff_cold and fs_cold 4.140 us (merged) | `model` | met |
| jitter, jitter_stretch `model.jitter_ps` | <= 1.5 ps (stretch 1.2) | 0.467 ps (merged) | (tt only) | `model` at tt | met |
| cold_start `model.cold_start_us` (stretch) | <= 20 us | 108.25 us (the sequence's bias, DCC and band-search steps take ~100 us; LOCK 4 us after SS_EN) | (tt only) | `model` | stretch, gates nothing |
| tuning_low, tuning_high, band_overlap | 3.12 / 3.28 GHz, 30 % | 2.880 / 3.544 GHz | f_low 3.046 GHz at ff_cold (the highest), f_high 3.379 GHz at ss_hot (the lowest) | `vco` | met |
| adjacent_period `doubler.dt_ps` | +-10 ps | -0.99 / 0.90 / 0.08 ps (duty 0.45 / 0.5 / 0.55) | -7.49 (sf_hot, 0.45) to 7.10 ps (ss_hot, 0.55) | `doubler` | met |
| adjacent_period_mismatch | 3 sigma within +-10 ps | sigma 6.74 / 6.43 ps at duty 0.45 / 0.55, 3 sigma about the mean -20.4/+20.0 and -20.6/+18.0 ps (20 samples each, all settled) | (tt only) | `doubler` | missed (pending) |
| dcc_loss_release (project, case 2) | +-10 ps | 1958 ps (no re-base in this cut) | ss_hot 2197, ff_cold 1725, sf_hot 2026, fs_cold 2120 ps; with the withdrawn re-base servo tt 16, ss_hot 22, ff_cold 30, sf_hot 13, fs_cold 4 ps (earlier runs) | `dblloss` | missed (pending) |
| gate_pulse `outbuf.min_pulse_pct` | >= 40 % | met | met at every corner | `outbuf` | met |
| indz_covers_dead_zone (project, case 3) | 0 cycles | 0 | 0 at every corner | `fll` | met |
| phok_window, phok_reject, phok_timing_* (project, R19) | >= 0.1 rad; <= 0.3 rad; 2-6 ns | 0.173 / 0.222 rad | nearer edge 0.108 (fs_cold)-0.182, farther up to 0.299 rad (fs_cold); PHOK 2.84-5.01 ns after REF (merged; the cell's own sampler now makes the held SP - SN) | `lockdet` | met |
| logic_failures `logic.failures` | 0 | 0 of 356 checks | (no corners) | `logic` (`make logic-bench`) | met |
| spur_50mhz, spur_100mhz `spurs.spur50_dbc`, `spur100_dbc` | <= -42 dBc | -92.96 / -68.92 dBc | 50 MHz -75.78 (sf_hot) to -89.10; 100 MHz -66.57 (sf_hot) to -80.99 dBc (merged, schematic); on the extraction (GDS of 10:15) -77.1 to -97.9 and -57.8 to -60.0 dBc | `spurs` | met |
| detector_gain `kd.kd_ua_rad` (sspd_cp) | 2.8-4.8 uA/rad | 3.389 extracted (3.899 schematic) | ss_hot 3.211, sf_hot 3.441, ff_cold 2.391, fs_cold 1.703 extracted; schematic 3.512, 3.576, 3.856, 2.777 | `kd` (`signoff/sspd_cp.toml`) | missed at ff_cold and fs_cold (pending) |
| logic flow rows | | | | | not built yet (pending) |

Block figures at tt: K_vco 73.6 MHz/V on band 7 (`vco`); K_d 2.73 / 3.90 / 4.74 / 5.37 uA/rad
for G = 00..11 with the detector and the cascoded pump (sspd_cp's schematic) on the tank's
impedance at the oscillator's 0.93 V swing, balance point -0.03 V (merged; the extraction's
3.39 at G = 01), lockdet's window -0.19..+0.16 V around it
(`model`); the FLL's dead zone 600 ps, I_dz 441-459 uA, INDZ threshold 750 ps (`model`); leakage
into VCTRL 0.016 nA (`model`); the DCC loop's decay 212 ns from reset and about 410 ns near its
operating point, about 0.39 MHz (`dblstep`, before the integrator's re-size); the logic maps to
2414 sky130hd cells, 22 046 um2 (`make logic-bench`). At fs_cold the model's K_d fit reads
G = 10 and 11 hardly above 01 (3.55 against 3.22 uA/rad; listed in signoff/pending). Each
block's shortest bench was also run at ss, 1.71 V, −40 °C; ff, 1.71 V, 105 °C; ss with
passives low; ff with passives high (docs/corners-extra.md, before this session's pump and
integrator changes): every row held there; div32 divides only up to 3.2 GHz at the first of
them (listed in signoff/pending).

## The drawn cell

`sspd_cp` (`blocks/sspd_cp.spice`, drawn by `layout/sspd_cp.py`, picture
`docs/plots/sspd_cp_layout.png` from `make layout`) holds the detector with its dummy sampler and
the pump: 3194 um2 in two device rows with a routing channel between them, the SN half the SP
half drawn mirrored about the pair's axis, the hold and dummy capacitors over the PMOS samplers,
the cascode-bias capacitors over the poly resistors. The pump's pair runs on 20 uA tails into
four-unit diode loads with a 2 x 32 um degeneration, so that its sources recover after the
tracked swing's peaks at -40 C (docs/failures/sspd_cp-kd-cold-corners.md). `signoff run
signoff/sspd_cp.toml` (session of 2026-12-21, 16:05): DRC 0 errors in the kit's KLayout deck and
in Magic's full rules, LVS matched, PEX (capacitance); the planted missing via under the hold
capacitors fails LVS. Its row, detector_gain, judged on the extraction: 3.973 uA/rad at tt,
3.356 ss_hot, 4.214 ff_cold, 3.345 sf_hot, 3.623 fs_cold (schematic 3.868, 3.576, 4.049, 3.431,
4.153). The benches of `signoff/pll.toml` simulate the cell's schematic (pending
sspd_cp-in-loop: with the extracted cell, lockdet's window misses its balance point at the hot
corners).

## Benches

- `loop` (`make loop`): the whole transistor loop, ten reference cycles started in lock. At its
  corner it picks the band nearest 3.2 GHz from the oscillator bench's runs, settles the doubler
  from a short run started near its operating point and steps VC and the integrator's plates
  toward equal REF half-periods, starts the oscillator's slow nodes at their settled levels, and
  runs the pll three times (phase run, a 4.2-cycle first lock run, the lock run; the later runs
  take the phase run's operating point as .nodeset), with two 8 ns runs started 5 ps late and
  5 ps early beside the lock run (`loop_correction_sign`). The crystal drives XTAL through
  200 ohm into 2 pF. Every run keeps 50 time steps a cycle (6.25 ps).
- `settle` (`make settle`): pll_core on transistors (bias, detector, pump, filter, PFD,
  dead-zone pump, lockdet) with the behavioural oscillator of `model/vco_ph.va` fitted in the
  same run to that corner's transistor oscillator, REF through the doubler's own output
  inverters, and the logic through d_cosim (`benches/pll_ctrl_cosim.sv`, started at the
  handover from the kept codes). It starts at VCTRL worth 1 MHz above lock and 100 ps of phase
  error with the sampling loop and the FLL on, and ends at LOCK or at 330 REF cycles (40 ps
  steps, device bypass; a run whose operating point puts a logic node between the rails is run
  again without bypass). Beside it
  a second ngspice process runs the 20 ps reference phase step from a locked start, 110 REF
  cycles, which the model (`model/phasestep.py`) repeats at the same corner
  (`model_error_pct`).
- `model` (`make model`): the phase-domain loop (`model/`): the oscillator a phase state, the
  detector the sine of that phase sampled at REF's edge (REF and the pump's window digital
  events), the pump, FLL, filter, leakage and
  lockdet's window fitted in the same run on transistors at the corner, the logic through
  d_cosim. Bandwidth and peaking from its own step response beside the linear loop
  (`model/linear.py`, SciPy), relock after 10 us and 1 ms losses at 8 return phases, the cold
  start at tt, and at tt the jitter from `model/budget.py`.
- `budget` (`make budget`): the jitter budget at tt and `docs/plots/phase_noise.png`
  (generated by `make budget`): the crystal's profile, the slicer, the corrector, detector,
  pump, filter resistor, oscillator (impulse sensitivity from 24 charge kicks in one transient,
  its sources from .noise at the cycle's bias points) and output buffer, over 10 kHz-50 MHz.
- `spurs`: the 50 MHz spur from the doubler's adjacent-period error after correction (its own
  doubler runs at duty 0.45 and 0.55, the larger |T1 - T2|) through the sampled loop's transfer
  at 50 MHz (K_d, the filter and K_vco fitted at the corner), and the 100 MHz spur from a
  transistor run of the oscillator, the detector and pump and the filter in lock (VCTRL's 100 MHz
  tone through K_vco plus the tank's own phase tone, magnitudes added).
- `kd` (`signoff/sspd_cp.toml`): K_d of the drawn cell at G1G0 = 01, the model's own
  measurement (`model/fit.py` kd()): the cell samples a tank driven at the oscillator's swing
  through the coil and the rest of its capacitance, with the bias block's IB_CP and VCTRL
  through the filter.
- `doubler`, `dblloss`, `dblhold`, `dblstep`, `vco`, `sspd`, `sscp`, `fll`, `fll_div32`,
  `bias`, `outbuf`, `lockdet`: the block benches, plain ngspice decks (`sspd` and `sscp` measure
  the detector's and the pump's sides of `sspd_cp`); `pullin` runs the model's pull-in pieces
  (no row).
- `flow` (`make flow`, no corners): `benches/flow.py` takes pll_ctrl through the stock
  OpenROAD-flow-scripts in `$FLOW_HOME` on sky130hd (`flow/run.sh`, `flow/config.mk`,
  `flow/pll_ctrl.sdc`) on two threads: synthesis with read_slang (adders left to ABC), floorplan
  at 35 % utilisation, placement, clock tree, timing repair with the ports against the tree's mean
  arrival, routing, fill and extraction. It times three Liberty corners, slow (ss, 1.60 V, 100 C),
  typical and fast (ff, 1.95 V, -40 C), with 5 % derates; CLK_XTAL runs at 50 MHz and CKDIV at
  100 MHz, their crossings (each through sync2) bounded at 10 ns with no hold check. It prints the
  least setup and hold slack over the corners, the detailed router's DRC count and the total
  power at the typical corner at OpenSTA's default activity. The flow's `make lvs` is left out:
  as installed it stops in KLayout's netlist reader on the platform's CDL, whose tie cell conb_1
  has resistors without a value.
- `logic` (`make logic-bench`): the self-checking Icarus bench of `pll_ctrl` around a model of
  the analog side (`tests/logic/`, band tables in `tests/cases/`), and its Yosys mapping to
  sky130hd cells.

## Commands

    make loop [CORNER=tt]        the main job: the whole transistor loop, ten reference cycles in lock
    make layout                  the drawn detector and pump: build/gds/sspd_cp.gds and its picture
    make check                   the tests: make unit, make layout, then signoff run on every
                                 configuration in signoff/ (what .ci/run calls)

`CORNER` takes the corners of the limits file (tt, ss_hot, ff_cold, sf_hot, fs_cold) or the short
ss, ff, sf, fs. Also: `make doubler DUTY=0.45 CORNER=ff`, `make settle`, `make model`,
`make budget`, `make logic-bench`, `make unit` (the measurement code's tests, `tests/test_*.py`),
`make bench B=vco CORNER=tt` (any bench at one corner), `make flow` (the logic's OpenROAD flow),
`make pending`, and `make datasheet [SIGNOFF_BUILD=<clone>/build/signoff]`, which writes
`docs/datasheet.md` and its tuning and lock plots from a sign-off run's reports.

The project needs `signoff` (on PATH), the project's sign-off command: `make check` runs
`signoff run` on `signoff/pll.toml` (the PLL) and `signoff/sspd_cp.toml` (the drawn cell) side
by side, each with its log in `build/check/`; the last line of each is its verdict, and CI
passes only where each is PASS or OPEN. Only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on `signoff/pending`, the list of figures not
yet met and parts not yet built, which CI prints. It also needs ngspice with its d_cosim bridge
to Icarus, OpenVAF, Icarus Verilog, Yosys with read_slang, OpenROAD, KLayout and
OpenROAD-flow-scripts under `$FLOW_HOME` (the logic's flow), the kit under `$PDK_ROOT`, a
Python with the klayout module as `$PYTHON_EXE` (the layout script), and
Python with the pinned packages of `requirements.txt` (`make venv`, which `.ci/run` calls, puts
them in `build/venv`).

## Layout of the project

- `blocks/` one leaf a file, hand-written SPICE subcircuits with the reasons for their sizes.
- `top/` the parents, wiring only: `doubler.spice` and `pll.spice` (`pll_core`, the loop's
  blocks around the oscillator, and `pll`, the whole IP).
- `rtl/` the logic: `pll_ctrl.sv` (sequencer, lock windows, registers), `ckdiv_mon.sv` (the
  CKDIV side: counts, loss detector), `sync2.sv`.
- `benches/` the benches; `spicerun.py` writes and runs the command benches' decks and reads raw
  files with spicelib; `pllmeas.py` the timing measurements; `settlemeas.py` the settle bench's
  arithmetic; `pll_ctrl_cosim.sv` the logic's wrapper for d_cosim.
- `model/` the phase-domain loop and its fits, the linear loop, the jitter budget.
- `tests/` the unit tests of the measurement code, the logic bench, the planted faults
  (`tests/faults/`, each applied by signoff to a copy) and the test inputs (`tests/cases/`).
- `layout/` `sspd_cp.py`, the drawn detector and pump (klayout.db), written by `make layout`.
- `flow/` the logic's OpenROAD flow: `run.sh`, `config.mk`, `pll_ctrl.sdc` and its Tcl hooks.
- `signoff/` `pll.limits.toml` and `sspd_cp.limits.toml` (locked), `pll.toml` and
  `sspd_cp.toml` (the cell: layout, schematic, bench kd), `pending`.
- `docs/` `datasheet.md` (generated by `datasheet.py`), `review.md` (the review table),
  `failures/` (one note per design failure met), `corners-extra.md`, `plots/` (with
  `bench_plots.py`, the generator of the tuning and lock plots).

## Interfaces

- Bias currents are sourced by `bias` into each block's diode-connected NMOS at its IB pin.
- The sampling loop locks where VCOP − VCON falls through zero at the sampling instant;
  positive SP − SN pumps current into VCTRL, and the frequency rises with VCTRL.
- A bank bit at 1 adds capacitance: code 0 is the highest band, 15 the lowest.
- DCC_HOLD is the logic's hold state OR'd combinationally with MISS. DCC_REBASE is high for 32
  crystal cycles before every release of DCC_HOLD (after a return, and at LOCK after start-up);
  after a return the sampling loop runs during the re-base.
- FLL_EN rises at the handover and falls at LOCK, or earlier after two lock windows in a row
  whose count is right while INDZ holds and PHOK fell (the dead-zone pump holding the phase off
  its lock point); a window whose count is off turns it on again.
- PHOK is decided once a REF cycle after PULSE and changes 2-6 ns after REF's rising edge; the
  logic samples it on CKDIV's rising edge through two flip-flops.
- Registers (ADDR, written on CLK_XTAL): 0 CTRL (EN, MAN_BAND, MAN_GATE, GATE_ON), 1 BAND, 2 TRIM
  (writes above range clamped and read back), 3 STATUS (state, CAL_FAIL, LOCK, LOL, LOSS; LOL
  cleared by writing 1), 4-6 WIN_DCC, WIN_BAND, WIN_LOCK.

## Bench times

CPU time of one run (the kernel's count for each ngspice process, as each bench prints it),
from `signoff sim signoff/pll.toml BENCH --corner C` in the session of 2026-12-21 while the
machine carried 6-10 simulations at once, which inflates them by up to about 30 %.

| bench | CPU a run | what one run simulates |
|---|---|---|
| vco | about 60 s | 16 bands x 2 VCTRL and the K_vco band, slow nodes started settled |
| doubler | 56-146 s (83-106 s at tt) | every integrator and corrector node set at a crystal trough, a periodic steady-state search on the plates' drift (4-6 trials of 4 crystal periods), then two 16-period windows; 15 corner runs and 40 mismatch samples in `make check` |
| dblloss | about 530 s | 2.0 us of settling from reset, a 0.2 us crystal stop, DCC_REBASE and the release |
| loop | 1275 s at tt, 1396-1606 s elsewhere | band choice, doubler preparation, the phase run (224 s at tt), first lock run (249 s), lock run (502 s) and the two offset runs |
| settle | 1528 s at tt (lock run 889, step 442), 1404-1830 s elsewhere; 3325 s at ff_cold, which runs to its bound | fit, calibration, then the lock run and the phase step side by side |
| model | 307-371 s at tt (with the cold start and the budget), 268-280 s elsewhere | fits on transistors, step response, 16 relock runs; at tt the cold start and the budget |
| budget | 66 s | noise decks and 24 charge kicks |
| kd | 73-115 s | the oscillator's bands and curve for the swing, the bias point, the cal, turn and fine runs of the cell on the tank |
| spurs | 335-457 s | two doubler runs, the fits, two calibration runs and the lock run of the tank with the cell |
| logic | 77 s | the logic bench and the Yosys mapping |

The whole of `.ci/run` on a clean clone (../ci-check, ../shared beside it, commit 2ca019b,
started 12:22 on 2026-12-21, 8 cores, nothing else running): `signoff/sspd_cp.toml` closed
after about 6 minutes (`SIGNOFF OPEN`: DRC, LVS, PEX and its fault passed, detector_gain open),
beside it `signoff/pll.toml`'s spec stage closed at 72 minutes (4329 s; OPEN, 23 of 30 items
passed, every failure on signoff/pending), held up by the settle run at fs_cold, which runs to
its 410-cycle bound (the loop bench 1206-1447 s of CPU a corner, settle 1481-3192 s, spurs
262-400 s, model 188-265 s); its three planted faults followed (604 s, 3 of 3 caught). The whole
run took 83 minutes (4973 s) and ended with both configurations `SIGNOFF OPEN`, exit 0. The
run is over the 45-minute budget (R17, pending ci-time): the loop and settle benches each run
two ngspice processes side by side, so signoff's 8 jobs kept 10-13 processes on the 8 cores.
