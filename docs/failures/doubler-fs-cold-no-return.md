# Doubler: at fs_cold REF did not come back after a crystal stop

**Seen.** `signoff sim signoff/pll.toml dblloss --corner fs_cold` before the re-base: "REF edges
missing". Waveforms of the same deck (`benches/dblloss.sp` of that time, run to 1.6 us): the stop
ran the plates on to EP - EN = +73.8 mV; during the 0.36 us hold the corrector's fo crept from
0.866 V to 1.539 V although the plates stood still; at the release VC followed fo to 1.49 V,
above the crystal's 1.355 V peak at XTAL, so the slicer saw no crossing, REF stopped, MISS
raised HOLD again and the loop stayed held to the end of the run.

**Cause.** The corrector's amplifier regulates only while its pair A stays in its linear range:
at fs_cold (operating points of the dbl_corrector of then alone, HOLD high, VHALF 0.855 V) fo is 0.869,
0.915 and 0.974 V for EP - EN = 0, 20 and 40 mV, but 1.54 V at 60 mV and 1.69 V at 74 mV
(0.005 V at -74 mV): pair A's tail goes wholly to one side and pair B, at half its current,
cannot balance it. The run-on of a stop puts the plates there.

**Fix.** The re-base brings the plates back to their lock value before the release, which puts
the amplifier back in its range while the hold still isolates VC (`dbl_integrator`, REBASE).
The corrector has since been given equal tails on its two pairs (k = 1; its own comment records
that at half current pair B ran out first), which widens that range.

**Since.** The re-base servo is withdrawn from this cut (note "doubler: the integrator's re-base
servo withdrawn from this cut"); the corrector's equal tails remain.
