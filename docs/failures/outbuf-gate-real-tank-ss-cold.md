# outbuf: no clock, then narrow pulses, on the oscillator's own tank at ss, 1.71 V, -40 C

**Seen.** outtank bench (`signoff sim signoff/pll.toml outtank --corner C`; the buffer on the
tank with div32, the detector, the bias block, 60 fF routes and 200 fF a side, at 3.2 GHz in the
band the logic's search keeps; the gate opened and closed at 20 phases). Before the repair:
ss_cold (a scratch configuration with ss, 1.71 V, -40 C, nominal passives), band 7 at 0.64 V
differential peak: no output pulse in any of the 21 windows, min_pulse_pct 0; ss_hot run at
-40 C, band 3 at 0.55 V: 0. At tt 48.22 %. The outbuf bench's ideal drive (0.5 V a side through
100 Ohm) passed at ss_cold with 41.78 %.

**Cause.** The first two stages were self-biased standard-Vt inverters. At ss, 1.71 V, -40 C
their thresholds leave about 0.1 V of overdrive at the trip point: with 0.32 V a side at ap, bp
swung 0.53-0.99 V (gain below 1 at 3.2 GHz) and cp stayed at 1.26-1.71 V, held by the weak
cross-coupled pair. The rest of the chain, sized for duty at the five corners, skewed by
+24 ps (CLKOUTP high time) and -56 ps (CLKOUTN low time) at that crossing once it ran: its
heavily loaded stages (dp/dn, fp/fn, the NOR, the pre-drivers) share one parity of the
chain, so their slow edges at -40 C add instead of cancelling.

**Tried** (scratch decks of the buffer alone on an ideal sine: the five corners at 0.5 V a
side, ss at -40 C at 0.32 V (nominal passives) and 0.27 V (high), CLKOUTP high-time and CLKOUTN
low-time errors; session of 2026-12-22).
1. The cross-coupled pair removed: cp swung 0.28-0.82 V around a point below stage 3's trip,
   dp stayed high.
2. Stages 1-2 in low-Vt devices, DC-coupled to the standard-Vt chain: the clock runs at ss,
   -40 C (+4 ps), but the five corners spread -17.9..+10 ps (the two trip points part by
   corner); 36 sizings of stages 1-2 and stage 3's ratio spread 7.7-110 ps, the best held by
   matching trip points through sizes alone.
3. Low-Vt stage 1, AC-coupled self-biased standard-Vt stage 2: the five corners -2.8..+7.8 ps,
   ss at -40 C +24/-56 ps (the chain's skew), and at 0.27 V (high passives) cp swung 0.23-1.24 V.

**Fix.** Stages 1-2 in low-Vt devices (same ratio, same trip point), AC-coupled (54 fF, 20 kOhm
self-bias) into a standard-Vt stage 3 of 6/12 um; fp/fn's drivers 3/6 um, the pre-drivers 8/16
and their first inverters 3/6 (fan-out about 2 at each heavily loaded node); the NAND's stack
4.5 um and PMOS 8 um, the NOR's PMOS 9 um and NMOS 2.4 um; the driver's PMOS 40 um; the EN/ENB
buffers widened with the NAND's and NOR's inputs. Ideal-sine decks: -10.9..+1.9 ps over all seven
conditions. On the tank at ss_cold the sizes before the EN/ENB buffers and stage 3's 20 kOhm
(50 kOhm, 75 fF) read 40.2 % (a CLKOUTN low pulse inside a window); with them, 45.25 %. A runt
that the first cut of the outtank bench read at sf_hot was its record ending inside a pulse
after the last close; the bench now runs LATENCY + 2 periods past it.

The outbuf bench now judges from 3.9 ns and opens the gate first at 4 ns (was 1.5 and 2 ns):
with two self-biased stages the buffer needs about 3 ns from its operating point at ss_hot, and
the first pulses of a gate opened at 2 ns read 42-44 % there. In use the gate opens
microseconds after power-up. Its pulse counts are rounded (mean() x m carried rounding that
once ran the width loop one pulse past the last). The old buffer on the new bench: 47.41 tt,
45.17 ss_hot, 48.50 ff_cold, 45.07 sf_hot, 46.67 fs_cold (44.45-48.34 on the old bench).

Figures after the repair (signoff sim, session of 2026-12-22): outtank min_pulse_pct 47.86 tt,
46.26 sf_hot, 45.25 ss_cold, 44.78 ss_hot at -40 C; outbuf gate_pulse 48.02 tt, 47.13 ss_hot,
48.93 ff_cold, 46.45 sf_hot, 47.84 fs_cold, 43.73 ss_cold, 42.19 ss_hot at -40 C. Power in the
outbuf bench 11.13 mW at tt (9.43 before), over the architecture's 10.0 mW (pending
outbuf-power).
