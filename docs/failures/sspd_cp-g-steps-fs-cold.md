# sspd_cp: the G steps flatten above G = 01 at fs_cold

**Seen.** The kd bench on the schematic of the current cell (20 uA tails, XMP1/XMP2 at 4 units,
2 x 32 um degeneration; `signoff sim signoff/sspd_cp.toml kd --corner fs_cold --schematic`,
session of 2026-12-21, run folder's copy of HEAD) reads K_d 2.276 / 4.153 / 4.594 / 4.715
uA/rad for G = 00..11, x0.55 / 1 / 1.11 / 1.14 against the units' 3 : 4 : 5 : 6, with IB_CP
16.28 uA from the bias block and the balance at -0.065 V. The model bench's fit in the
pending row reads the same (2.28 / 4.15 / 4.59 / 4.72). The trim keeps G = 01 at fs_cold, so
no row moves.

**What was measured.** A run-folder deck at fs_cold (the lockdet bench's REF drive and held
SP/SN levels, the pump alone, IB an ideal 16.28 uA, VCTRL held at 0.9 V, one G code a run, the
slope of the charge a cycle against held SP - SN at its zero) gives 19.7 / 26.6 / 31.3 / 35.8
fC/V, x0.74 / 1 / 1.18 / 1.35, and a balance that moves with G: -214 / -113 / -76 / -31 mV.
During PULSE the source legs' node xs sits at 1.403 / 1.423 / 1.440 / 1.453 V (0.31-0.26 V
below VDD) and the sink legs' node xn at 0.190 / 0.165 / 0.152 / 0.143 V. So the
steps are short in that deck too, but much less than in the kd bench. The note on the pump's
balance point records the same gap at ff_cold (sscp bench one G a run x0.76 / 1.23 / 1.45, the
model's fit x0.61 / 1.17 / 1.26).

**Attempt 1, headroom of the legs** (balance deck, fs_cold, G = 00..11 one a run, scratch
copies):
- sink cascodes XCC/XCD 8/0.5 to 16/0.5: xn 34-44 mV higher (0.234..0.170 V), slopes 19.7 /
  27.3 / 32.4 / 36.7 fC/V, x0.72 / 1 / 1.19 / 1.34; balance -203 / -99 / -59 / -12 mV;
- vcn higher, XNB2 0.42/4 to 0.42/8 (vcn 0.824 to 0.937 V): xn 0.275..0.233 V, slopes 20.5 /
  28.5 / 33.3 / 38.8 fC/V, x0.72 / 1 / 1.17 / 1.36; balance -150 / -54 / -14 / +32 mV;
- source cascodes XCA/XCB 16/0.5 to 32/0.5 and steering switches XW1/XW2 2/0.35 to 4/0.35: xs
  50 mV lower, slopes 24.8 / 33.3 / 35.1 / 40.9 fC/V, x0.75 / 1 / 1.05 / 1.23; balance -377 /
  -262 / -217 / -162 mV (the same change moved the balance down at every corner in the note
  on the pump's balance point, attempt 2); with the wider sink cascodes as well, x0.74 / 1 /
  1.07 / 1.26.
More room for either side's legs does not restore the steps; the source side's wider devices
make them flatter.

**Attempt 2, the tails** (kd bench, scratch copy): XMT1/XMT2 8/1 to 10/1 (1.25 : 1 with XMB0,
20.4 uA at fs_cold), the detector's replica tails unchanged. fs_cold: 2.799 / 4.715 / 5.251 /
5.476 uA/rad, x0.59 / 1 / 1.11 / 1.16, balance -0.041 V: K_d up 14 % at every code, the steps
as flat as before. tt (same bench): 3.567 / 3.736 / 4.641 / 5.690 uA/rad against the current
cell's 3.334 / 3.868 / 4.818 / 5.793 (x0.86 / 1 / 1.25 / 1.50). The pair's current is not
what limits the steps at fs_cold.

**Cause (found in the bench's fit, not in the pump).** The kd bench's fine run takes 12 cycles
2.8 degrees apart and fits each code's slope over its own three cycles (cycles k, k + 4, k + 8),
so each code is measured at different phases. With a run-folder copy of model/fit.py that
holds one code through the whole fine run (same phases, same coarse lock point; `KD_HOLD_G=g
signoff sim signoff/sspd_cp.toml kd --corner fs_cold --schematic`, current cell), the four
three-cycle subsets read, for G = 00: 2.271 / 3.253 / 2.991 / 2.667 uA/rad; 01: 2.896 / 4.152 /
3.814 / 3.401; 10: 3.522 / 4.991 / 4.598 / 4.114; 11: 4.041 / 5.738 / 5.280 / 4.723. The
subsets differ by up to 43 % at one code (the charge against phase is not a line over the fine
run's span at fs_cold). Taken on the same subset, the codes' ratios are x0.78 / 1 / 1.21 / 1.39
on each of the four (within 0.015); the four subsets' mean is 2.80 / 3.57 / 4.31 / 4.95
uA/rad. The rotating run's figures are these runs' diagonal (2.276 against 2.271, 4.153
against 4.152, 4.594 against 4.598, 4.715 against 4.723): G changing from cycle to cycle changes
nothing; the flat steps are subset 1's high slope given to G = 01 and subsets 2 and 3's lower
ones given to G = 10 and 11. The pump's own steps at fs_cold, x1.21 and x1.39, are still short
of the units' 1.25 and 1.5 (balance deck: x1.18 and x1.35), but not flat. The same
attribution applies to G = 01's figure, the detector_gain row's: 4.153 uA/rad is subset 1,
where the subsets' mean at G = 01 is 3.57.

**Still open.** A fit that compares the codes at the same phases (each code held through its
own fine run, or one fit of q against phase with a shared curvature and a slope per code) is a
change to model/fit.py's kd(), the bench both kd and model use; not made here. The steps'
remaining shortfall at fs_cold (x1.39 against 1.5 at G = 11) was not attributed: neither side's
leg headroom nor the tails' current moved it (attempts 1 and 2).
