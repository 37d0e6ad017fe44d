# Doubler: mismatch in the path from REF's edge to the bridge (R14)

**Seen.** `signoff sim signoff/pll.toml doubler --corner tt --at duty=0.45` with 20 samples (first
toggle): T1 - T2 spread -41 to +39 ps, 3 sigma about the mean -67.7/+61.6 ps against +-10 ps.

**How the contributors were found.** An open-loop sensor deck (a session's run folder, not a
product bench): REF from a driver with equal periods into the toggle, the integrator with its
plates held at their 45 % values and the corrector; the figure is the plates' differential charge
a crystal period, converted by a run with REF's periods 20 ps apart (0.034 fC a crystal period per
ps of T1 - T2). One device at a time got a series gate source of 3 Pelgrom sigmas of the kit's
threshold mismatch (A_vt: nfet 3.36, pfet 5.86, pfet_lvt 10.89 mV um, over sqrt(W L)); the table
gives d(T1 - T2) per sigma. Only T's and TB's falling edges count: the bridge's break-before-make
NAND gates start and end each branch on them.

| device | W/L (um) | sigma (mV) | ps per sigma |
|---|---|---|---|
| integrator XGP1 / XGN1 (NAND pfet on T / TB) | 1/0.15 | 15.1 | -6.40 / +6.26 |
| integrator XSP / XSN (steering switches, lvt) | 4/0.35 | 9.2 | +1.96 / -2.02 |
| integrator XWP / XWN (sink switches) | 1/0.15 | 8.7 | +0.73 / -0.80 |
| integrator XDP3 / XDN3 (break-before-make delay) | 0.84/0.15 | 16.5 | -0.65 / +0.53 |
| toggle, first cut rework: XOA1p / XOB1p (T buffer's first pfet) | 2/0.15 | 10.7 | -2.11 / +2.08 |
| toggle, first cut rework: XSA2n / XSB2n (slave's clock nfet) | 2/0.15 | 6.1 | +1.06 / -1.13 |
| toggle now: XOA1p | 6/0.15 | 6.2 | -0.55 |
| toggle now: XSA2n | 6/0.15 | 3.5 | +0.09 |
| others in the toggle (slave pfets, hold stacks, data nfets) | | | 0.0-0.16 each |
| integrator XGP1 with its NAND at pfets W=4, nfets W=6 (trial copy) | 4/0.15 | 7.6 | -1.34 |
| integrator XSP with that NAND (trial copy) | 4/0.35 | 9.2 | +0.18 |
| integrator XCP1 (first source cascode, lvt; NAND at 4/6) | 32/1 | 1.9 | -5.51 |
| integrator XKP1 (first sink cascode, nfet lvt; NAND at 4/6) | 8/1 | 1.9 | -9.06 |
| XKP1 with the sink XK at 64/4 (diode 32/4) | 8/1 | 1.9 | -10.7 |
| XCP1 with the source XS at 64/2 (diodes scaled) | 32/1 | 1.9 | -5.32 |
| XKP1 at W=32 | 32/1 | 1.0 | -2.13 |
| integrator now: XCP1 | 128/1 | 1.0 | -1.79 |
| integrator now: XCP2 / XKP2 (cascodes next to the plates) | 128/1, 8/1 | | -0.24 / -0.24 |
| integrator now: XWP | 1/0.15 | 8.7 | -0.48 |
| integrator now: XGP1 | 4/0.15 | 7.6 | +1.43 |

**Cause.** The first toggle's latch outputs rose on 0.42 um keepers (hundreds of ps), and every
device from REF's edge to the bridge lies ahead of the loop's sensor. After the toggle's rework the
largest terms are the integrator's NAND pfets: a 1 um pfet pulls the NAND output up slowly after
T falls, so its threshold maps into the branch's end time (6.4 ps per sigma each).
The largest terms of all were the first cascodes behind the bridge's switches (XCP1/XCN1 on
the source, XKP1/XKN1 on the sink): each one's threshold sets the common node (s or k) while its
branch conducts, so s and k step at every flip; the sink XK, near the edge of saturation at
k = 0.24 V, then runs a different current in the two phases (a 3-sigma XKP1 moved k by 4.4 mV and
the p phase's current by ~50 nA), and s's ~50 fF trades its charge between the plates. The
cascodes next to the plates do not count (0.24 ps per sigma): a branch's own nodes return the
charge they take within the period.

**Fix (toggle).** `blocks/dbl_toggle.spice`: a C2MOS master-slave pair whose every slave edge is
driven by a clocked stack (no keeper in the timing path), a NAND clock (two stages from REF) with a
steep ck, slave nfets W=6 and T/TB buffers with a 6 um first pfet and an 8 um nfet. The toggle's
terms sum to about 0.9 ps sigma (root sum of squares of the table).

**Attempts and figures.**
1. Driven slave, clock NOR and buffers as before (W=4/2 stacks): toggle about 3.4 ps sigma
   (sensor deck), the slow ck edge and the 2 um buffer pfet dominant.
2. Wider slave nfets and clock: the clock nfet 1.06 -> 0.40 ps/sigma, the buffer pfet still 1.8.
3. NAND clock, 6 um buffer pfet: 0.55 and 0.09 ps/sigma; the toggle no longer dominates.
4. Whole doubler, 20 samples at 45 % (reworked toggle, k = 1 corrector, the integrator with its
   re-base circuit, `--out build/sim/dblmatch/mm45`), stopped after 8 samples: 9.6, 34.5, -7.75
   and 38.5 ps settled, four failed the bench's settled check (last windows -39.9, 6.5, -13.1,
   -8.4 ps); over the 8, sigma 26 ps (3 sigma -75/+80 ps about the mean). Without the re-base
   circuit (CI run of commit 1b8e6d0): sigma 22.0 ps at 45 % (19 of 20 settled), 21.2 ps at 55 %.
5. Integrator (sensor deck, then the doubler bench in a scratch copy of the tree): the NAND3
   gates at pfets W=4 and nfets W=6 alone moved samples 1 and 2 from -40.5/+6.25 ps (the CI run)
   to -44.3/+5.5 ps. A wider or longer sink or source device did not help (table: XK 64/4, XS
   64/2). The first cascodes at XKP1/XKN1/XKD1 W=32 (k rises 0.24 -> 0.31 V) and
   XCP1/XCN1/XCD1 W=128 (s 1.54 -> 1.46 V), with the NAND: 20 samples at tt, 45 %, all settled
   (figures under Status), samples -12.44 to +11.35 ps (3 of 20 outside +-10 ps); sample by
   sample about 0.3 times the CI run's values.
   Per-sigma figures of this attempt use the trial copy's 20 ps conversion run (the charge a ps
   is set by the unchanged 20 uA).

**Next.** The devices run one by one now sum to about 4.5 ps sigma (root sum of squares: the NAND
pfets 2.0, the first cascodes 2.5 (source) and 3.0 (sink), the toggle 0.9, the sink switches 0.7)
against 6.7 ps from the samples. Another halving of the first cascodes' sigma costs 4x their area
(512 um^2 a source cascode); beyond that, the architecture's chop (T/TB and the bridge's sense
swapped every crystal period on a fixed T edge) cancels all of these terms at once.

**Status.** Unmet, sigma down from 22.0 to 6.7 ps. `signoff sim signoff/pll.toml doubler --corner
tt --at duty=0.45 --samples 20 -j 2` (scratch copy of the tree with this integrator): 20 of 20
settled, mean -0.18 ps, sigma 6.74 ps, 3 sigma about the mean -20.4/+20.0 ps. At 55 %, 10 samples
(`--samples 10`, run from the project tree with this integrator in place): 10 settled, mean -3.4
ps, sigma 6.93 ps, 3 sigma about the mean -24.2/+17.4 ps.
Nominal rows with this integrator (`--corner tt,ss_hot,ff_cold --at duty=0.45,0.55 --samples 0`),
dt_ps at 45/55 %: tt -0.99/0.08, ss_hot -3.59/7.10, ff_cold -1.30/-0.81 (CI run: 1.25/1.0,
-3.87/4.0, -1.88/0.5); power at tt 1.57/1.65 mW (CI run 1.56/1.64).
