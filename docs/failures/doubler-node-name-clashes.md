# Doubler: internal node names that were ports or ground

**Seen.** First whole-doubler runs (`build/work/doubler/short.sp`): TB sat at 0.62 V and no REF
edge ever came; later SWB never rose; later the integrator's p side never switched.

**Cause.** ngspice node names are case-insensitive and `gnd` is ground: the toggle's inverter node
`tb` was the port `TB`, its latch node `swb` was the port `SWB`, and the integrator's delayed gate
`gnd` was ground.

**Fix.** Renamed (`tai/tbi`, `swx/swy`, `gpq/gnq`); each block was then checked by a short script
that lists internal nodes equal to a port name or to `gnd`.
