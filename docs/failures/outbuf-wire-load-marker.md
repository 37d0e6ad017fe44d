# outbuf: the wire-load marker as written stopped ngspice

**Seen.** First run of the output bench (tt): `Error: unknown parameter (*): c.xb.cw_ap xb.ap 0
1f * wire load`.

**Cause.** ngspice reads `*` as a comment only at the start of a line.

**Fix.** The marker is `$ * wire load`: ngspice's inline comment `$`, then the marker, as in the
other blocks.
