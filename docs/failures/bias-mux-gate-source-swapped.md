# bias: VPRE mux transmission gates wired gate-for-source

**Seen.** First tt run of the bias bench (`signoff sim signoff/pll.toml bias --corner tt`):
with EN low the bias drew 225 uA (`off_ua`), the PSEL sources sourced up to 180 uA, and
VPRE read 1.15 V / 1.15 V / 0.43 V for PSEL 00 / 01 / 10.

**Cause.** The twelve mux devices were written `XT.. d s g b` instead of the kit's `d g s b`:
each PSEL line drove a ladder tap through a channel and the taps drove the gates.

**Fix.** Device lines in `d g s b` order. Next run: `off_ua` 0.0005 uA, VPRE 0.902 / 0.754 /
1.049 V at tt.
