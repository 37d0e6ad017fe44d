# dblhold: the bench forced a node that the integrator no longer has

**Seen.** benches/dblhold.sp forced and read `xint.cx`, the re-base servo's learning node, and
printed cx_droop_mv_ms from it, though the servo was withdrawn from dbl_integrator: the source
and the stand-in junction sat on a node of their own, and dt_200us_ps added its figure.

**Cause.** The deck was written with the servo and not cut back when it was withdrawn; no row
reads dblhold, so CI did not run it.

**Fix.** The node's source, junction and figure left the deck; dt_200us_ps is VC's droop alone.
`signoff sim signoff/pll.toml dblhold --corner ss_hot` (session of 2026-12-21): vc_droop_mv_ms
-4.8e-6, d_droop_mv_ms 0.0064, dt_200us_ps 2.5e-5.
