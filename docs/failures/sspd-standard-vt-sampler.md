# sspd: the first sampler barely tracked at the oscillator's crossing

**Seen.** First cut: CMOS sampling switches of standard devices (nfet_01v8 W=2 L=0.15,
pfet_01v8 W=4 L=0.15) and 20 fF hold capacitors. An AC run at 3.2 GHz with REF held low
(tracking), tank driven through 100 ohm a side, in an exploratory deck of a session's run folder (not kept), gave a tracking gain
of 0.37 at -74 degrees with both sides at 0.9 V, the very level at which the loop locks
(0.93 at 0.4 V, 0.74 at 1.4 V); the tank saw an effective parallel resistance of 4.5 kohm.

**Cause.** At 0.9 V the NMOS switch has 0.9 V of gate drive less a body-raised Vt, and
sky130's pfet_01v8 has |Vt| near 0.9 V (an Id-Vg sweep at tt gave 0.7 uA/um at |Vgs| = 0.9 V
for L = 0.3): at the crossing neither device conducts well, and 20 fF behind several kohm
is a 50-80 ps time constant against the 50 ps of a 3.2 GHz radian.

**Fix.** Low-Vt switches (nfet_01v8_lvt 4/0.15, pfet_01v8_lvt 4/0.35) and 10 fF hold
capacitors: tracking gain 0.92 at -26 degrees at the crossing, ~44 fF of tank load a side
with the dummy (sspd bench, `tank_load_ff` 44.1 at tt). The same kit fact moved the sspd's
logic to PMOS three times the NMOS width, and the sscp's PMOS mirrors to pfet_01v8_lvt.
