# nepheline-clock

A 3.2 GHz sub-sampling PLL with a complementary LC oscillator, on SKY130 at 1.8 V (±5 %,
−40 to 105 °C), the clock IP of the PHY of a wide stacked-memory interface. A 50 MHz crystal
feeds it through a dual-edge reference doubler with a duty-cycle correction loop (after the
dual-edge doubling thesis, "Feasibility Study of Frequency Doubling using a Dual-Edge Method",
chapters 3 and 4); a differential sub-sampling detector compares the oscillator with the
100 MHz reference and drives a pulsed transconductance pump into a passive poly/MIM filter; a
frequency-locked helper (TSPC divide-by-32, PFD, dead-zone pump) keeps the loop off harmonics;
a CML-to-CMOS buffer with a glitch-free gate drives the outputs. Every analog block is a
hand-written transistor subcircuit on the kit's devices. This is the first cut: the whole loop
locks at the typical corner; the logic, the model bench, the spurs bench, the layout and the
datasheet are still to come (`signoff/pending`).

```
            ┌──────┐ CLK_XTAL                                    ┌────────────┐
 XTAL ───┬─►│ xbuf ├────────────────────────────────────────────►│ logic      │◄── CKDIV, INDZ, MISS
 50 MHz  │  └──────┘                                             │ (to come)  │──► B, G, PRESET, PSEL, enables,
 sine    │  ┌─────────┐ REF 100 MHz  ┌──────┐  ┌──────┐  ┌─────┐ └────────────┘    DCC_HOLD, GATE, LOCK, LOL
         └─►│ doubler ├─────┬───────►│ sspd ├─►│ sscp ├─►│ lpf ├── VCTRL ──►┌──────────┐ VCOP/N  ┌────────┐
            └─────────┘     │        └──▲───┘  └──────┘  └──▲──┘            │ vco+coil ├────┬───►│ outbuf ├─► CLKOUTP/N
                            │           └──────── VCOP/N ───┼───────────────└──────────┘    │    └────────┘
                            │        ┌─────┐  ┌──────┐      │                ┌───────┐      │
                            └───────►│ pfd ├─►│ dzcp ├──────┘                │ div32 │◄─────┘
                                     └──▲──┘  └──────┘                       └───┬───┘
                                        └──────────────────── CKDIV ─────────────┘
 bias ──► IB_*, VHALF, VPRE to every block
 doubler = dbl_slicer ► dbl_toggle ► dbl_integrator ► dbl_corrector ► back to the slicer
```

## Results

Schematic figures (no block is drawn yet). Each names its run: `signoff sim signoff/pll.toml
BENCH --corner CORNER` (what `make bench B=BENCH CORNER=...` and `make loop` call), of the code as
committed. `make check` (CI) repeats, at every corner, the benches that a row reads (vco,
doubler, dblloss, fll, outbuf, loop, settle), and its report (`build/signoff/pll/report.json`)
is the reference; sspd, sscp, fll_div32 and bias have no row of their own yet and run by
`make bench`.

| row (specification) | limit | tt | other corners | run | state |
|---|---|---|---|---|---|
| in_lock `loop.phase_spread_ps` | <= 20 ps | 3.98 ps | ss_hot 9.53, sf_hot 4.45, ff_cold 3.01, fs_cold 7.90 ps | `loop` (`make check`) | met |
| power `loop.power_mw` | <= 36 mW | 18.69 mW | (tt only) | `loop` | met |
| lock `settle.lock_us` | <= 10 us | 3.005 us | sf_hot 3.115, ff_cold 3.645 us; ss_hot: no lock | `settle` | missed at ss_hot (pending) |
| tuning_low `vco.f_low_ghz` | <= 3.12 GHz | 2.878 GHz | 3.040 GHz at ff_cold, the highest | `vco` | met |
| tuning_high `vco.f_high_ghz` | >= 3.28 GHz | 3.532 GHz | 3.372 GHz at ss_hot, the lowest | `vco` | met |
| band_overlap `vco.overlap_pct` | >= 30 % | 78.9 % | 61.7 % at ss_hot, the least | `vco` | met |
| adjacent_period `doubler.dt_ps` | +-10 ps, duty 0.45-0.55 | 1.2-1.4 ps | -3.6 to 2.7 ps over all corners and duties | `doubler` (`make check`) | met |
| adjacent_period_mismatch | 3 sigma within +-10 ps | -67.7 / +61.6 ps (0.45, 20 samples) | (tt only) | `doubler` | missed (pending) |
| gate_pulse `outbuf.min_pulse_pct` | >= 40 % | 46.9 % | 44.1 % at sf_hot, the least | `outbuf` | met |
| indz_covers_dead_zone (project row, case 3) | 0 cycles | 0 | 0 at every corner | `fll` | met |
| dcc_loss_release (project row, case 2) | +-10 ps | 5417 ps | 4275-7728 ps; fs_cold: REF does not come back | `dblloss` (`make check`) | missed (pending) |
| spurs, jitter, bandwidth, peaking, relock, model_agreement, logic and flow rows | | | | | not built yet (pending) |

Block figures at tt, from the same benches: the oscillator's K_vco 76.3 MHz/V on band 6 at 0.9 V,
1.06 V differential peak, 7.24 mW (`vco`; read 5-10 ns after start-up, about 6.5 MHz below the
settled frequency, docs/failures/vco-slow-start-in-loop.md); the sampling instant 151.7 ps after
REF's rising edge and 1.39 V/rad (`sspd`); K_d 3.24 / 4.26 / 5.24 / 6.23 uA/rad for G = 00..11
(`sscp`); div32 toggles up to at least 5.25 GHz at every corner, the dead zone 421-741 ps and
INDZ's threshold 530-950 ps over the corners, I_dz ~0.40 mA (`fll`, `fll_div32`); IB_VCO 99.8 uA,
VHALF 0.902 V, 0.49 mW (`bias`); outbuf 9.51 mW, duty error within +-7 ps (`outbuf`); the doubler
1.51 mW (`doubler`). In the loop at tt the sampling instant is 147.8 ps after REF and the loop
sits at a static offset of 143 ps (a static offset, not an error); VCTRL 0.467 V on band 6.
The behavioural loop (`make model-sweep`, HOLD 128) locks from all 12 starting states, the
latest at 3.655 us.

## The two loop benches

- `loop` (`make loop`): at its corner it picks the band nearest 3.2 GHz and a first VCTRL from
  the oscillator bench's own runs, settles the doubler's duty-cycle loop from reset (1 us,
  crystal at 50 %) and the oscillator's slow bias nodes (a 600 ns run of the oscillator with the
  bias block: they take some 500 ns to settle after start-up), then runs the whole transistor
  `pll` three times: a phase run with the sampling loop off (the tank's frequency with its real
  loads, and the sampling instant), a first lock run of five reference cycles (the timing error
  at which the detector's held voltage is zero, and the frequency at the real VCTRL), and the
  lock run that the rows read: started in lock (`.ic` on VCTRL, the filter, every doubler node
  and the oscillator's internal nodes; the tank's start-up kick placed on that timing error),
  sampling loop on, DCC_HOLD low, FLL off, gate open into 200 fF per output, ten reference
  cycles. `phase_spread_ps` is the spread of the oscillator's timing error at REF's rising edges
  over cycles 5-10, `power_mw` the supply's mean power over the same cycles.
- `settle` (`make settle`): the loop's transistor blocks (`pll_core`: bias, detector, pump,
  filter, PFD, dead-zone pump) with the behavioural oscillator of `model/vco_ph.va`, fitted in the
  same run to that corner's transistor oscillator (band table and tuning curve from the
  oscillator bench's runs). Two more blocks run behavioural there, to keep a microseconds-long
  run at 3.2 GHz within CI: the divider (an exact divide-by-32) and REF (both crystal edges).
  It starts at handover: the band kept, VCTRL preset to VPRE, then FLL_EN until INDZ has held
  128 REF cycles, then SS_EN on and FLL_EN off. **Until the logic exists (the next issue), the
  handover and the lock criterion live in the bench**: `benches/handover.v`, run through
  ngspice's d_cosim, and `benches/pllmeas.py` (the timing error's spread at REF's edges within
  20 ps over 40 reference cycles in a row, with the divided count right). `lock_us` runs from
  PRESET's release to the end of that first window. The run ends at lock, or at 7 us with no
  lock (then it fails); signoff/pending says the same.

## Commands

    make loop [CORNER=tt]        the main job: the whole transistor loop, ten reference cycles in lock
    make check                   the tests: signoff run signoff/pll.toml (what .ci/run calls)

`CORNER` takes the corners of the limits file (tt, ss_hot, ff_cold, sf_hot, fs_cold) or the short
ss, ff, sf, fs. Also: `make doubler DUTY=0.45 CORNER=ff`, `make settle CORNER=tt`,
`make bench B=vco CORNER=tt` (any bench at one corner), `make model-loop` (the behavioural loop
of `model/` alone, at tt), `make model-sweep` (the same from 12 starting states: crystal phase
and frequency error at VPRE), `make pending`. `make budget`, `make layout` and `make datasheet` are
not built yet and say so.

The project needs `signoff` (on PATH), the project's sign-off command: `make check` runs
`signoff run signoff/pll.toml`, whose last line is the verdict. Only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on `signoff/pending`, the list of figures not
yet met and parts not yet built, which CI prints. It also needs ngspice, OpenVAF and Icarus
Verilog (the settle bench runs its handover module through ngspice's d_cosim), the kit under
`$PDK_ROOT`, and Python with the pinned packages of `requirements.txt` (`make venv`, which
`.ci/run` calls, puts them in `build/venv`).

## Layout of the project

- `blocks/` one leaf a file, hand-written SPICE subcircuits with the reasons for their sizes.
- `top/` the parents, wiring only: `doubler.spice` (the doubler's four leaves) and `pll.spice`
  (`pll_core`, the loop's blocks around the oscillator, and `pll`, the whole IP).
- `benches/` the benches: ngspice decks and Python command benches; `spicerun.py` writes and
  runs the command benches' decks; `pllmeas.py` holds the timing measurements and the lock
  criterion; `pllruns.py` the short runs the loop bench makes first; `handover.v` is the settle
  bench's stand-in for the sequencer's handover until the logic exists.
- `model/` the behavioural loop: `vco_ph.va` (the oscillator as a phase state, OpenVAF),
  `blocks_bhv.spice` (the other blocks as B-sources, switches and XSPICE gates, with the
  transistor leaves' ports) and `settle_bhv.sp` (the loop at tt from handover to lock).
- `signoff/` `pll.limits.toml` (locked: the specification's rows), `pll.toml` (cells, benches),
  `pending`.
- `docs/` `review.md` (the review table, R1-R12 and the second review's cases) and
  `failures/` (one note per design failure met: what was seen, cause, fix).

## Interfaces fixed in this cut

- Bias currents are sourced by `bias` into each block's diode-connected NMOS at its IB pin:
  IB_VCO 100 uA, the others 20 uA at tt (constant-gm; −18 % to +16 % over the corners).
- The sampling loop locks where VCOP − VCON falls through zero at the sampling instant;
  positive SP − SN pumps current into VCTRL, and the frequency rises with VCTRL.
- A bank bit at 1 adds capacitance: code 0 is the highest band, 15 the lowest.
- The logic's DCC_HOLD output is its hold state OR'd combinationally with MISS, so a stopped
  crystal holds the doubler's integrator and corrector within 15 ns without a clock.
- INDZ changes once a cycle, just after the later of REF's and CKDIV's rising edges, close to
  the crystal's edges: the logic synchronises it with two flip-flops.

## Logic to come (rules for its description)

The sequencer and loss detector of the architecture, with these rules from this cut's runs and
the second review of the plan:
- Step 4 hands over after INDZ has held 128 REF cycles (not 32): INDZ's threshold sits just above
  the dead-zone pump's own dead zone at every corner, so a short hold lets several MHz of
  frequency error through (docs/failures/settle-short-indz-hold.md).
- Once crystal edges and REF are back after a loss, the sequencer releases LOSS's force on
  SS_EN, FLL_EN and DCC_HOLD, and keeps GATE and LOCK forced low until lock is proven (so a
  fallback to step 4 can run the FLL).
- Before DCC_HOLD is released after a loss, the integrator's state must match the held VC
  (see the doubler's loss case in docs/review.md).

## Bench wall times (one corner, tt)

Wall time of `signoff sim signoff/pll.toml BENCH --corner tt` (one run, one thread; the loop and
settle runs shared the 8 cores with up to seven other runs):

| bench | wall time at tt | what one run simulates |
|---|---|---|
| vco | 39 s | 16 bands x 2 VCTRL, 10 ns each, 5 ps steps |
| doubler | ~150 s a duty | 1.6 us of the doubler from reset (20 mismatch samples at two duties in `make check`) |
| dblloss | ~330 s | 2.2 us: settle, 0.2 us crystal stop, release |
| sspd | 76 s | detector with the tank, gain and sampling instant |
| sscp | 129 s | pump gain for the four G codes, ripple, leakage |
| fll | 105 s | PFD and dead-zone pump over an offset sweep |
| fll_div32 | 109 s | div32's highest toggle frequency |
| bias | 66 s | currents, VHALF, VPRE, start-up |
| outbuf | 90-127 s | the gate at 32 phases of the clock |
| loop | 1591 s (26.5 min) | band search, 1 us doubler, 2 x 600 ns oscillator, 37 + 57 + 97 ns of the whole pll |
| settle | 2132 s (35.5 min) | oscillator fit, then 3.0 us from handover to lock |

The whole of `make check` in CI (`.ci/run` on a fresh clone, 8 cores, started 15:36 on 2026-12-20): the
doubler's 55 runs and the loop bench at five corners were done after 61 minutes, the dblloss runs
after about 80; the settle bench at a corner that does not lock runs on to 6.4 us, about 70 minutes, and the
last of those began only after the loop runs, so the whole run exceeds 100 minutes (at 17:15, 99 minutes in, only the settle run at fs_cold was
still going),
far over the 45-minute target. Finding R12 asks the plan to fit CI: the settle bench
(a minute or more of CPU for each 0.1 us of transistor blocks at 3.2 GHz) and the loop bench set
it; see docs/review.md.
