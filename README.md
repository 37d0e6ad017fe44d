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

The datasheet, `docs/datasheet.md`, holds the results: every row of `signoff/pll.limits.toml`,
`signoff/sspd_cp.limits.toml` and the project's own rows at every corner, with limit, state and
bench, the power with the logic's flow, the figure of merit, the plots, and the table of what
changed from the dual-edge doubling thesis's 65 nm, 1.2 V doubler. `make datasheet`
(`docs/datasheet.py`, with the plots of `docs/plots/bench_plots.py`) writes it from a sign-off
run's `build/signoff/*/spec/values.csv` and `report.json`; `SIGNOFF_BUILD=<clone>/build/signoff`
gives the CI run's, and a missing or garbled input stops it. The datasheet as committed comes
from the CI run of commit 59431cc (`.ci/run` on a fresh clone, started 14:43 on 2026-12-24),
whose datasheet figures equal those of the CI run of commit cc71331.

In that run `signoff/sspd_cp.toml` ended SIGNOFF PASS (detector_gain 3.183-4.206 uA/rad on the
extraction) and `signoff/pll.toml` SIGNOFF OPEN, 39 of 41 spec items passed, the two failures on
`signoff/pending`: adjacent_period_mismatch (one sample of 40 stopped at the bench's settled
check, so the row has no value; the other samples' sigma 5.84 and 5.54 ps) and
dcc_loss_release_dying (-46 to +5 ps against +-10 ps). The loop's rows are judged on the blocks'
schematics, the drawn detector and pump included (pending sspd_cp-in-loop). Among its figures:
lock 2.385 us at four corners and 3.185 us at fs_cold; model agreement 7.77-18.15 % (ss_hot the
nearest the 20 % limit); in_lock 2.77-9.86 ps; adjacent_period -4.51 to +4.32 ps at 45-55 % duty
(the doubler bench with the bias block); from a discharged hold capacitor through the logic's
start-up reset, VC 6.9-22.6 mV from VHALF at the release (dcc_start_vc) and T1 - T2 -8 to +4 ps
over 2.8-3.0 us (adjacent_period_start); bandwidth 2.99-3.79 MHz, peaking at most 1.00 dB; every
band starting from rest (vco_start, least differential peak 0.41-0.91 V, 0.34 V at ss_hot run at
-40 C); the gate on the oscillator's own tank (gate_pulse_tank, narrowest pulse 46.26-49.01 % of a
period, 44.78 % at ss_hot run at -40 C; gate_pulse on the output bench's ideal drive
46.45-48.93 %); relock 3.34-4.14 us with the doubler's release after a peak stop carried into the
model's reference; the largest pair after the release -6 to +10 ps after a peak stop and -10 to
+10 ps after a trough stop; MISS 15.3-28.6 ns after REF's last edge with REF held high; jitter
0.469 ps at tt; power 20.51 mW at tt (with the logic's 3.80 mW from its flow, 24.31 mW); spurs at
most -77.6 dBc at 50 MHz and -64.0 dBc at 100 MHz; the logic's setup slack 1.452 ns (slow), hold
slack 0.088 ns (fast), 0 DRC violations after routing. The figure of merit, 10 log10(jitter^2 x
power / 1 mW), is -233.5 dB (goal fom_ps2_mw;
signoff's formulas have no logarithm, pending fom-log10). Block figures, the review's findings
and their runs are in `docs/review.md`; each design failure met is a note in `docs/failures/`.

## The drawn cell

`sspd_cp` (`blocks/sspd_cp.spice`, drawn by `layout/sspd_cp.py`, picture
`docs/plots/sspd_cp_layout.png` from `make layout`) holds the detector with its dummy sampler and
the pump: 3194 um2 in two device rows with a routing channel between them, the SN half the SP
half drawn mirrored about the pair's axis, the hold and dummy capacitors over the PMOS samplers,
the cascode-bias capacitors over the poly resistors. The pump's pair runs on 20 uA tails into
four-unit diode loads with a 2 x 32 um degeneration, so that its sources recover after the
tracked swing's peaks at -40 C (docs/failures/sspd_cp-kd-cold-corners.md). `signoff run
signoff/sspd_cp.toml` (CI run of commit 449f4db): DRC 0 errors in the kit's manufacturing-rule
KLayout deck and in Magic's full rules, LVS matched, PEX (capacitance); the planted missing via
under the hold capacitors fails LVS. The kit's other KLayout deck, with its front-end rules on
(run once in the session of 2026-12-26, not part of CI), finds npc 0.1 um past every gate contact
(licon.15) and marks capm.10 (201), licon.7 (14), licon.1 (8) and m3.3ab (3), not yet looked into.
Its row, detector_gain, judged on the extraction: 3.929 uA/rad at tt,
3.232 ss_hot, 4.206 ff_cold, 3.183 sf_hot, 3.584 fs_cold. The corner figures depend on the kd fit, which takes each G code on a different subset of
phases (up to 43 % apart at fs_cold, pending kd-fit-phase-subsets); the model's bandwidth and
peaking use the same fit. The benches of `signoff/pll.toml` simulate the cell's schematic (pending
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
  error with the sampling loop and the FLL on, and ends at LOCK or at 410 REF cycles (30 ps
  steps, since at 40 ps the held voltage and the locked phase were the simulator's; device
  bypass, and a run whose operating point puts a logic node between the rails is run again
  without it). Beside it a second ngspice process runs the 20 ps reference phase step from the
  cal's lock point, 110 REF cycles, which the model (`model/phasestep.py`) repeats at the same corner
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
- `vcostart`: the oscillator from rest: each of the 16 bands at VCTRL 0.4 V from its operating
  point, IB_VCO from the bias block, an 11 aC kick across the tank, the differential peak over
  195-200 ns (rows vco_start at the five corners, vco_start_cold at ss_hot run at -40 C).
- `outtank`: the output buffer on the oscillator's own tank at 3.2 GHz: the band the logic's
  search keeps (frequency at VCTRL = VDD/2 nearest 3.2 GHz), at the VCTRL that gives 3.2 GHz
  (interpolated between 0.4 and 1.4 V), the tank loaded by div32, the detector (REF at
  100 MHz), the buffer into 200 fF a side and 60 fF routes, IB_VCO and IB_CP from the bias
  block; GATE high for 4 ns, then opened and closed 20 times at phases 0.05 of a period apart;
  every output pulse from 5 ns on is judged, a runt or an open window short of pulses reading 0
  (rows gate_pulse_tank at the five corners, gate_pulse_tank_cold at ss_hot run at -40 C).
- `dblstart`: the doubler with the bias block from a discharged hold capacitor (VC at 0 V in
  the operating point) through the start-up reset as the logic drives it (the bias step's last
  cycles, INT_RST for 4 crystal cycles, then INT_RST's fall and RSTN's rise on one CLK_XTAL
  edge), 3 us at 20 ps steps: VC - VHALF 5 ns after the release (row dcc_start_vc) and T1 - T2
  the mean over 2.8-3.0 us (row adjacent_period_start), at the five corners and three duties.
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
- DCC_HOLD is the logic's hold state OR'd combinationally with MISS, which rises 15.3-28.6 ns
  after REF's last rising edge over the corners, whatever level REF rests at (row
  miss_ref_held_high, CI run of commit 7fa49c9). DCC_REBASE is high for 32
  crystal cycles before every release of DCC_HOLD (after a return, and at LOCK after start-up);
  this cut's integrator does not use it (its watchdog undoes a stopped crystal's overrun; a
  stop of 18-36 ns at tt, whose edges come back during the undo, fails: pending
  integrator-replay-short-stop).
  After a return the sampling loop runs during the re-base.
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
from the CI run of commit 449f4db unless a line names another run.

| bench | CPU a run | what one run simulates |
|---|---|---|
| vco | 23-33 s | 16 bands x 2 VCTRL and the K_vco band, slow nodes started settled |
| vcostart | 330-348 s | 16 bands from rest, 200 ns each at 5 ps steps |
| outtank | 109-136 s | the band search's 16 points at VDD/2 and the band's two ends, a 6 ns run for the period, then 48 ns of the gate sequence on the tank at 2 ps steps |
| doubler | 59-173 s (wall time of each run, 8 at a time, CI run of commit 7fa49c9; 41-87 s for commit 65c3e1c, before the integrator's watchdog and replay) | every integrator and corrector node set at a crystal trough, a periodic steady-state search on the plates' drift (4-6 trials of 4 crystal periods), then two 16-period windows; 15 corner runs and 40 mismatch samples in `make check` |
| dblstart | 556-697 s (wall time of each run, 8 at a time, from its run folder's files, CI run of commit cc71331) | VC held at 0 V in the operating point, the bias step's last 5 crystal cycles, INT_RST for 4, the release, and 3 us from reset at 20 ps steps; 15 corner and duty runs |
| dblloss | 173-280 s (wall time of each run, 8 at a time, CI run of commit 7fa49c9) | the doubler bench's start and periodic search, 0.31 us, a 0.2 us crystal stop (at a peak, at a trough, or a swing dying to its mean), the logic's return counts, DCC_REBASE, the release and 0.43 us after it; the trough and dying stops at five corners (the peak stop is the model bench's run) |
| loop | 572-759 s (CI run of commit 7fa49c9) | band choice, doubler preparation, the phase run, first lock run, lock run and the two offset runs |
| settle | 719-1026 s | fit, calibration, then the lock run and the phase step side by side, at 30 ps steps |
| model | 300-398 s (CI run of commit 7fa49c9; with, at tt, the cold start and the budget) | fits on transistors, step response, the loss deck at a peak stop (162-220 s), 16 relock returns each run twice (ideal REF, and carrying the doubler's pairs); at tt the cold start and the budget |
| budget | 69 s (`make budget`, session of 2026-12-21) | noise decks and 24 charge kicks |
| kd | 167-183 s extracted, 82-130 s schematic (`signoff run signoff/sspd_cp.toml`, session of 2026-12-21) | the oscillator's bands and curve for the swing, the bias point, the cal, turn and fine runs of the cell on the tank |
| spurs | 140-183 s | two doubler runs, the fits, two calibration runs and the lock run of the tank with the cell |
| flow | about 36 min of CPU on two threads, 22 min wall (session of 2026-12-21) | pll_ctrl through OpenROAD-flow-scripts; detailed routing about 17 min |
| logic | 77 s | the logic bench and the Yosys mapping |

The whole of `.ci/run` on a clean clone (../ci-check, ../shared beside it, commit 5ea141f, started
06:13 on 2026-12-26, 8 cores, nothing else running) took 118.2 minutes (7089 s; spec 5602 s,
faults 1454 s, 3 of 3 caught): 1.8 minutes inside CI's 120, and over the 45-minute budget (R17;
pending ci-time). It ended with `signoff/sspd_cp.toml` SIGNOFF PASS and `signoff/pll.toml`
SIGNOFF OPEN (39 of 41 rows), exit 0. The run of commit 6bced54 (started 03:48 on 2026-12-26,
8 cores; solver trials of about 170 s of one core beside its faults stage) ended the same way in
131.1 minutes (7865 s; spec 6116 s, faults 1719 s). Both have the circuits and benches of commit
cc71331 but for sspd_cp's drawn npc, yet their runs took longer (dblstart 825-1135 s wall in the
run of commit 6bced54, against 718-872 s in the run of commit 59431cc and 556-697 s in the run of
commit cc71331); why was not looked into. The run of commit 59431cc (started 14:43 on 2026-12-24)
took 107.8 minutes (6467 s; spec 4900 s, faults 1523 s), the run of commit cc71331 (started 07:35
on 2026-12-24, nothing else running) 89.7 minutes (5380 s; spec 4071 s, faults 1287 s). The run
of commit 7fa49c9 took 65.8 minutes (spec 2661 s, faults 1242 s): since then the start-up bench
`dblstart` runs 15 cases after the locked rows' benches.
