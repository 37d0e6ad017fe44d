# bias: PSEL steps kicked VHALF by 13.6 mV

**Seen.** tt bias bench with `vhalf_preset_mv` (VHALF's largest excursion while VPRE presets
the 84 pF and steps through PSEL 01, 10, 11): 13.6 mV, VHALF at 0.888 V 0.3 us after the
PSEL 01 -> 10 step, recovering over ~2 us.

**Cause.** The VPRE mux took its mid input from the same ladder tap that fed VHALF's buffer.
At each PSEL change the mux node (0.2 pF plus the VPRE OTA's gate) shared charge with that
tap, and through the OTA's gate-source capacitance the VPRE step itself coupled back into
it; VHALF's buffer followed the tap.

**Fix.** A ladder of its own for VHALF (two equal ~360 kOhm halves, 2.5 uA); the VPRE
mux works from the 12-unit ladder only, whose taps carry 0.8 pF each. `vhalf_preset_mv`
is now 0.013-0.025 mV at all five corners. Cost: 2.5 uA (4.5 uW).
