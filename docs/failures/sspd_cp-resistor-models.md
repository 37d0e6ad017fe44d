# sspd_cp: the 0.35 um poly resistors simulated with other models than the extraction's

**Seen.** The first extraction of the drawn cell (`signoff extract signoff/sspd_cp.toml sspd_cp`,
session of 2026-12-21) gives the 0.35 um wide resistors XR1, XR2 and XRB the kit's fixed-width
models (`res_high_po_0p35`, `res_xhigh_po_0p35`), while the schematic used the scalable ones.
LVS still matched, since it does not compare resistor bodies, so a run on the extraction could
simulate resistors unlike the schematic's.

**Cause.** Magic's extraction rules for the kit map a 0.35 um wide body to the fixed-width model.

**Fix.** The schematic names the fixed-width models for those three resistors, at the same
lengths (at tt they give the same 4.45, 30.2 and 125 kohm as the scalable models, one
operating-point deck in a run folder). LVS still matches (`signoff run signoff/sspd_cp.toml`,
CI run of commit 2ca019b).
