# xbuf: the wire-load marker as written stopped ngspice

**Seen.** First run of the bias bench: `ngspice: Error: unknown parameter (*):
c.xxh.cw_a xxh.a 0 1f * wire load`.

**Cause.** ngspice takes `*` as a comment only at the start of a line; after a capacitor's
value it is read as a parameter.

**Fix.** The marker is written `$ * wire load`: the inline comment `$` first, then the
marker, as every block in `blocks/` writes it.
