# sscp: the pump's balance point followed VCTRL

**Seen.** The held SP - SN at which the pump's charge a REF cycle is zero (its balance
point, where the sampling loop locks and where lockdet's window must sit) moved 0.76 V over
VCTRL 0.4-1.4 V at tt (table below). At tt the loop locked at VCTRL 1.09 V, where the balance
was about +0.21 V, beyond lockdet's window (-66..+252 mV), so PHOK dropped in lock and LOCK
never rose (settle-tt-phok-low-in-lock.md). At ff_cold (lock at VCTRL 0.79 V) the balance
had moved to about -0.02 V, 50 mV above the window's lower edge, and the held value's
excursions in the first microsecond after pull-in (-0.085..+0.22 V) took PHOK low in four
cycles between 0.9 and 1.63 us; PHOK then held to the run's end (1.9 us), short of the ~2 us
the logic took at ss_hot (PHOK high by 0.41 us, LOCK at 2.385 us) (CI run of commit 1b8e6d0,
its ff_cold lock raw file read again): the same cause, with less margin.

**Cause.** Two effects, both measured at tt on run-folder decks (the lockdet bench's SP/SN
hold and PULSE, the pump alone, VCTRL held at each value; DC sweeps with PULSE held high):
- the switches went straight onto VCTRL, so the legs' nodes jumped between their dump
  levels (~0.6 V and ~VDD - 0.6 V) and VCTRL at PULSE's edges and shared charge with VCTRL in
  proportion to VCTRL: about 17 fC a cycle per volt;
- the legs are 0.35/0.3 um devices with their drains on VCTRL during PULSE: the source legs'
  current fell and the sink legs' rose with VCTRL, -6.5 uA per volt (about 6.5 fC a cycle
  per volt). With the dumps replaced by ideal followers of VCTRL the balance still moved
  0.23 V over 0.4-1.4 V.
Against K_d's ~32 fC a cycle per volt of SP - SN, 24 fC/V moved the balance 0.75 V per volt.

**Fix.** Each steering switch now drives a cascode with a fixed gate (PMOS 16/0.5 on vcp,
NMOS 8/0.5 on vcn, from IB through long diodes), on the VCTRL side and on the dump side
alike: the legs' common nodes stay at one level in and out of PULSE, set by the bias, and no
node that PULSE moves touches VCTRL. The diodes went to 3 units (legs at 4/3 of the pair's
current) and the degeneration to L = 81 um to restore K_d, which the lower leg Vds had cut.

Balance point (mV) against VCTRL, before and after, from run-folder sweep decks (the lockdet
bench's SP/SN hold and PULSE, the pump alone, VCTRL held, a line through four held values);
the window is lockdet's at that corner (before: the CI run's lockdet figures; after: the
lockdet bench). The window moved with the pump: centre -1 unit, half-width 14 units.

| VCTRL (V) | 0.4 | 0.7 | 0.9 | 1.1 | 1.4 | window |
|---|---|---|---|---|---|---|
| tt before | -371 | -83 | +62 | +206 | +388 | -68..+255 |
| tt after | -26 | -17 | -12 | -6 | +48 | -202..+169 |
| ss_hot before | -315 | -49 | +90 | +212 | +429 | -67..+245 |
| ss_hot after | -18 | +6 | +12 | +26 | +176 | -193..+168 |
| ff_cold before | -493 | -126 | +30 | +200 | +409 | -68..+258 |
| ff_cold after | -79 | -71 | -65 | -59 | -43 | -206..+175 |
| sf_hot after | +18 | +51 | +54 | +69 | +215 | -183..+161 |
| fs_cold after | -89 | -83 | -77 | -70 | -4 | -194..+170 |

lockdet bench after (`signoff sim signoff/pll.toml lockdet --corner C`, VCTRL 0.9 V):
balance_mv -9.8 (tt), +13.7 (ss_hot), -60.9 (ff_cold), +55.8 (sf_hot), -76.4 (fs_cold);
win_inner_rad 0.199, 0.172, 0.161, 0.117, 0.131; win_outer_rad 0.213, 0.229, 0.263, 0.265,
0.273; PHOK 2.8-5.0 ns after REF: every lockdet row met at every corner.
Model bench at tt (`signoff sim signoff/pll.toml model --corner tt`; CI run before / after):
K_d 3.06/3.88/4.91/5.92 / 2.91/3.98/4.91/5.66 uA/rad for G = 00..11, balance_v +0.060 /
-0.0095 V, bandwidth 3.28 / 3.37 MHz, peaking 0.80 / 0.78 dB.
sscp bench at tt (before: a `signoff sim` run of the bench on the old cell; after: a copy of
that run's deck with the new cell, run folder): K_d at G = 01
4.35 / 4.41 uA/rad, G steps x0.76/1.23/1.46 / x0.77/1.23/1.44, K_d at VCTRL 0.4 and 1.4 V
4.16, 4.04 / 4.41, 4.35; ripple 0.24 / 0.12 mV; leakage 1.1 / 2.3 pA; power 0.100 / 0.106 mW.

**Still open.** At VDD 1.71 V and 105 C the PMOS cascode saturates only up to VCTRL ~1.15 V
(0.31 V is left for leg and cascode at 1.4 V), and the balance rises above it (+0.18 V at
1.4 V at ss_hot, +0.22 V at sf_hot): a lock above ~1.2 V at the hot corners would still
read outside the window (the CI run locked ss_hot at 0.96 V). The model bench's K_d at
G = 01 is 3.49 (ss_hot) and 4.05 (ff_cold) against 3.98 at tt (before 3.09 and 4.49 against
3.88), but its G steps at ff_cold read x0.61/1.17/1.26 (before x0.71/1.24/1.44), where the
sscp bench at ff_cold, one G a run, gives x0.76/1.23/1.45; the model's fine run changes G
every cycle. Not yet explained.

**Attempts on the top of the range** (session of 2026-12-21; none landed). Each is a scratch
copy of the current cell (20 uA tails, XMP1/XMP2 at 4 units, 2 x 32 um degeneration) in the run
folder. Balance point from a run-folder deck: the lockdet bench's REF drive and SP/SN levels,
the pump alone (no lockdet), IB an ideal 20 uA, G = 01, VCTRL held by a source; 12 cycles at
held SP - SN stepping 70 mV from -0.30 V, the balance the zero of the charge a cycle (from 1 ns
before REF's rise) between the two cycles about it. At VCTRL 0.9 V it reads +26.8 mV at ss_hot
and +72.5 at sf_hot, where the lockdet bench (`signoff sim signoff/pll.toml lockdet --corner C`)
gives +25.8 and +71.0 with the lockdet's window at -189..+164 (ss_hot) and -186..+165 mV
(sf_hot). K_d: `signoff sim signoff/sspd_cp.toml kd --corner C --schematic`, run from the
scratch tree. Balance point (mV) at VCTRL 0.4 / 0.9 / 1.1 / 1.25 / 1.4 V:

| cell | ss_hot | sf_hot | K_d G = 01 ss_hot, sf_hot (uA/rad) |
|---|---|---|---|
| current | -13 / +27 / +42 / +96 / +235 | +34 / +73 / +91 / +142 / +269 | 3.576, 3.431 |
| attempt 1 | +166 / +224 / +236 / +249 / +297 | +175 / +230 / +242 / +259 / +311 | 2.154, 2.271 |
| attempt 2 | -59 / -1 / +11 / +30 / +102 | -23 / +36 / +48 / +67 / +139 | 3.089, 3.026 |
| attempt 3 | -12 / +53 / +67 / +79 / +127 | +4 / +68 / +80 / +94 / +141 | 2.870, 2.930 |

At sf_hot and VCTRL 1.4 V the current cell holds xs at 1.467 V and ysa at 1.425 V (vcp 0.595 V):
25 mV across XCA, deep in triode; 0.24 V is left across the source legs.

**Attempt 1, vcp higher**: XPB1 and XPB2 (which must mirror the same 2.5 uA into vcn) 0.5/2 to
2/2. vcp rose from 0.60 to 0.92 V at sf_hot and the balance rose less over 0.9-1.4 V (+82 mV
against +196), but xs sat at 1.48-1.53 V, 0.18-0.23 V below VDD: the 0.5/0.35 legs lost
current to their low Vds, the balance rose by 120-200 mV up to VCTRL 1.25 V and K_d fell
34-40 % (the pair works at +0.24..+0.32 V of held SP - SN, off the centre of its tanh). A middle
size, XPB1/XPB2 1/2 (vcp 0.78 V), gave +94 / +140 / +152 / +178 / +267 mV at sf_hot: a shift, no
flattening. Rejected.

**Attempt 2, vcp higher with a shorter stack above the legs**: attempt 1, and the cascodes
XCA/XCB 16/0.5 to 32/0.5 and the steering switches XW1/XW2 2/0.35 to 4/0.35, so the drops above
the legs shrink and xs can sit lower for the same cascode margin. At the hot corners the
balance stays inside the lockdet's window over all of 0.4-1.4 V (table; 26 mV from the upper
threshold at sf_hot and 1.4 V), but K_d at G = 01 fell 14 % (ss_hot) and 12 % (sf_hot), and at
the other corners the balance moved down (same deck, mV at 0.4 / 0.9 / 1.4 V): tt -134 / -106 /
-68 (current -34 / -18 / +47), ff_cold -235 / -221 / -206 (-70 / -61 / -39), fs_cold -239 /
-220 / -164 (-117 / -96 / +6): below the window's lower threshold (-184 at ff_cold, -196 at
fs_cold, lockdet bench on the current cell) at every VCTRL at ff_cold and up to 1.25 V at
fs_cold. vcp of a 2/2 diode moves with the
corner (0.92 V at sf_hot, 1.04 at fs_cold, 1.14 at ff_cold; xs 0.20 V below VDD at fs_cold,
0.24 V at ff_cold); why the cold corners' balance falls rather than rises was not looked into.
Rejected: the hot corners' gain at the cost of the cold corners'.

**Attempt 3, wider mirror units**: attempt 2 with every PMOS unit of the mirrors (XMP1, XMP2,
XMS1-3, XMP4) 0.5/0.35 to 1/0.35, for a lower saturation voltage at the same ratios, and
XPB1/XPB2 4/2 (vcp 1.02 V at sf_hot) for the cascode's margin. Hot corners inside the window
(table; +73 mV over 0.9-1.4 V at sf_hot, against +196), but K_d fell 20 % (ss_hot) and 15 %
(sf_hot), and at fs_cold the kd bench read K_d 0.68 / 2.34 / 2.23 / 1.87 uA/rad for G =
00..11 (current 2.28 / 4.15 / 4.59 / 4.72) with the balance at -0.235 V (-0.065); xs sat
0.15 V below VDD there (1.56 V, balance deck, VCTRL 0.9 V). Balance at tt -110 / -79 / -45 and ff_cold -240 / -224 / -208 mV (0.4 /
0.9 / 1.4 V). Rejected.

What the three show: at 1.71 V and VCTRL 1.4 V the 0.31 V left holds the source leg, its
steering switch and the cascode. None of the three can be saturated without starving another,
and a vcp from a fixed diode moves by 0.2-0.3 V between the corners. A cascode bias that tracks the legs
(vcp set by a replica of the leg, switch and cascode at the leg's current, so xs sits at a
fixed Vds above the leg's saturation voltage at every corner) or a lower VCTRL range (the loop
locks at 0.6-1.1 V at the five corners) are the ways left; neither was tried. Runs: run folder
of the session (balance decks, kd logs).

The G steps' gap in "Still open" (the model's fit against the sscp bench at ff_cold): at
fs_cold it comes from the fit's measuring each code on its own three cycles of the fine run,
not from G changing every cycle (note "sspd_cp: the G steps flatten above G = 01 at fs_cold",
its Cause); ff_cold was not run.
