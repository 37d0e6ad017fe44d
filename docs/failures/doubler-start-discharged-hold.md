# Doubler: no start from a discharged hold capacitor

**Seen.** As filed: from a supply ramped from rest, VC stayed near 0 V after the release and REF
had one rising edge. From the operating point, VC started where the open transfer switch's
leakage left it. At ss_hot and fs_cold that was below the crystal's swing, and REF had no edge
after 2.6 us.

The bench `dblstart` with the hold capacitor discharged (VC at 0 V in the operating point), on
the cut before this fix (`signoff sim ... dblstart --corner C --at duty=D`, session of
2026-12-24), at duty 0.45 / 0.50 / 0.55:
- VC - VHALF 5 ns after the release: -901.6 mV at tt, -856.5 at ss_hot, -946.8 at ff_cold, -855.2
  at sf_hot, -857.0 at fs_cold. The three duties agree within 0.05 mV.
- In all 15 cases, REF had no rising edge after 2.6 us.

**Cause.** VC, the slicer's threshold, sits on the corrector's 10 pF hold capacitor. Only the
transfer switch writes it, and that switch's clock needs T to fall with the corrector warmed up.
Nothing set VC at power-up or during INT_RST. Below the crystal's lowest level (about 0.4 V at
tt), the slicer gives no edge, T does not toggle, and the corrector's window never opens. The
hold capacitor's leakage moves VC far more slowly than any step of the sequence.

**Fix** (`dbl_corrector`). INT_RST closes a second switch from the amplifier's output fo to VC.
During the reset the integrator's plates sit at vcm, so fo is VHALF plus the amplifier's offset
(about 12 mV). The amplifier slews the 10 pF from 0 V in about 30 ns and settles inside
INT_RST's 80 ns, so VC leaves the reset at fo. When RST is low, the switch sees fo - VC, as the
transfer switch does, so a hold adds only its junctions.

**Cuts**, run on a 0.6 us scratch copy of the bench at duty 0.45 (session of 2026-12-24):
1. The reset switch at the transfer switch's size (nfet W 5, pfet W 10). VC - VHALF at the
   release read 11.9 mV at tt, 12.7 at ff_cold, 18.7 at sf_hot, 11.3 at fs_cold and 32.1 at
   ss_hot. At ss_hot, fo overshot VHALF by up to 67 mV after the slew and still lay 22 mV above
   it at the release, with VC 10 mV behind fo.
2. The same switch with INT_RST lengthened to 8 cycles: 14.7 mV at ss_hot. That would change
   the logic, so it was not taken.
3. The switch at twice that size (nfet W 10, pfet W 20): 22.5 mV at ss_hot. This cut was kept.

**Now** (`signoff sim ... dblstart --corner C --at duty=D`, session of 2026-12-24, and the same
figures in the CI run of commit cc71331), at duty 0.45 / 0.50 / 0.55:
- VC - VHALF 5 ns after the release: 7.8 mV at tt, 22.5-22.6 at ss_hot, 13.0 at ff_cold, 7.1 at
  sf_hot, 6.9 at fs_cold.
- T1 - T2 over 2.8-3.0 us, in ps:
  - tt: 0 / -2 / -1.09;
  - ss_hot: -3 / -2 / +2;
  - ff_cold: -4.18 / -8 / -2;
  - sf_hot: -1.91 / 0 / +4;
  - fs_cold: -1.45 / +0.36 / +3.64.
- At ff_cold, duty 0.50, a copy of the bench at 10 ps steps reads 0 ps. The -8 ps comes from the
  20 ps steps.

From a hold capacitor charged to the supply (a scratch copy, duty 0.45), the reset falls short.
- VC - VHALF at the release: +181 mV at ss_hot and -67 mV at tt; from 1.3 V, -39 mV at ss_hot.
- The corrector's 120 uA sink slews the 10 pF down at 8-12 V/us, too slowly to come from the
  rail within 80 ns.
- The loop still started in each case: VC was at 0.78-0.88 V 0.4 us after the release.
- An idle does not charge VC to the rail. In a hold VC droops +3.0e-5 mV/ms at ss_hot
  (`signoff sim ... dblhold --corner ss_hot`), so it stays near its last value.
