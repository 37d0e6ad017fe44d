# Doubler: standard pfets do not conduct at mid-supply

**Seen.** Chopper and corrector switches passed nothing near 0.9 V; the slicer's second-stage
mirror left its pair in triode; a cascode-bias diode sat at 1.5 V (`build/work/doubler/devc.py`,
diode voltages at five corners).

**Cause.** sky130_fd_pr__pfet_01v8 needs ~1.0-1.6 V of |Vgs| at these currents (1.56 V at
20 uA for W=4 L=2).

**Fix.** pfet_01v8_lvt (L >= 0.35) in every analog pfet and in the transmission gates that pass
mid-supply levels; standard pfets only in logic.
