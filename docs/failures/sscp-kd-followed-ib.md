# sscp: K_d followed the bias current, then the hot corners

**Seen.** sscp bench at tt with the ideal IB set to 15 and 25 uA instead of 20 (exploratory
decks of the bench, not kept): K_d at G = 01 was 2.92, 4.17 and 5.04 uA/rad (-30 %, +21 %),
while the DC gm moved only +-2.5 %. The bias block gives IB_CP 20.0 (tt), 20.1 (ss_hot),
20.4 (ff_cold), 23.2 (sf_hot) and 16.3 uA (fs_cold) (an exploratory DC run of the bias
block into an NMOS diode like XMB0, not kept), so in the loop the bias current alone would
have moved K_d by about -22 % at fs_cold and +13 % at sf_hot, against R5's +-15 %.

**Cause.** The pump's charge per held volt depends on how far its mirrors have settled
between the hold (~0.2 ns after REF) and PULSE (~0.55 ns): while SP/SN track, the pair
swings rail to rail at 3.2 GHz. With 4/0.5 PMOS diodes (about 60 fF on d1 with the legs)
the settling scaled with the current: 27.7, 32.7 and 36.5 fC/V at 15, 20 and 25 uA
(fixed-phase exploratory runs). A second effect showed in the same runs: with legs of
unequal widths, the kit's narrow-width effect bent the G steps to x0.72, 1.18, 1.45.

**Fix.** Mirrors of short, narrow units (PMOS 0.5/0.35, NMOS 0.42/0.3), every leg an m-copy
of one unit: 31.4, 34.4 and 36.8 fC/V; the bench gives K_d 4.00, 4.26 and 4.39 at 15, 20 and
25 uA (-6 %, +3 %), and the G steps x0.76, 1.23, 1.46.

**Still open.** The faster mirrors moved the spread onto the hot corners (sscp bench, ideal
IB): K_d at G = 01 is 4.26 (tt), 3.47 (ss_hot), 4.43 (ff_cold), 3.59 (sf_hot), 4.58 (fs_cold),
-19 %..+8 % of tt, where the 4/0.5 mirrors had held +-2.5 %. About 15 % of the hot corners'
drop is the sspd's detector gain (`kpd_v_per_rad` 1.18 at ss_hot against 1.39 at tt).
