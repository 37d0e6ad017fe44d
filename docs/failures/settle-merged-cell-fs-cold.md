# Settle bench: no LOCK at fs_cold, and model agreement missed at tt, on the merged cell

**Seen.** CI run of commit 2ca019b (the detector and pump merged into sspd_cp, its schematic
without wire loads in the loop): at fs_cold the lock run reaches its 410-cycle bound with no
LOCK (timing error -10.7 ps from the calibrated lock point at the end, PHOK high in 197 of 411
cycles; 3.185 us before the merge); at tt LOCK comes one window later (3.185 us, was 2.385) and
model_error_pct reads 28.30 % (8.16 % before), with the transistor step run drifting 2.02 ps
before its step (0.39 ps at ff_cold, 17.34 %).

**Cause (partly shown).** Without the wire loads PULSE is shorter and the held slope lower at
fs_cold: K_d 2.78 uA/rad at G = 01 against 3.22 before (kd bench, schematic), so the pull-in is
slower there. The model's figure follows the drift of the transistor run before its step,
which starts from the calibration's lock point rather than from a settled state.

**Fix.** Open (pending rows lock and model_agreement): the pump's bias change that lifts K_d at
the cold corners (docs/failures/sspd_cp-kd-cold-corners.md, attempt 3) and a step run started
from the lock run's own settled state.

**Since.** The fs_cold miss was the bench's: at 40 ps time steps the held voltage in lock
scattered across PHOK's window from cycle to cycle (docs/failures/settle-time-step-40ps.md). The
same lock deck at 30 ps kept PHOK high from 1.37 us and LOCK rose at 3.185 us, with the committed
cell (K_d 2.78 uA/rad at G = 01).
`signoff sim signoff/pll.toml settle --corner fs_cold` with the bench at 30 ps (cal 130.28 ps,
so the start 8 ps earlier): PHOK high from about 1.7 us, LOCK at 3.985 us (two windows failed),
model_error_pct 7.58 % (step_pre_drift_ps 0.25); CPU cal 103 s, lock run 2025 s, step 568 s.
