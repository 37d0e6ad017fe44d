# outbuf: outputs short of full swing at ss_hot

**Seen.** `signoff sim signoff/pll.toml outbuf --corner ss_hot`: min_pulse_pct = 0 (CLKOUTN never
fell below 10 % of VDD: 30 crossings at 10 % against 223 at 50 %), duty error +21 ps.

**Cause.** The NAND (stacked 2 um NMOS) drove an 18 um pre-driver, and the 16/32 um driver took
most of the half period to swing 200 fF at 1.71 V and 105 C; the slow edges also made each
stage's rise/fall mismatch add up to tens of ps of duty error.

**Fix.** Three inverters at fan-out ~3 after each gate (CLKOUTP = not NAND, CLKOUTN = not NOR),
a 16/32-40 um driver, and the stage sizes set across all five corners for duty (see the outbuf
bench figures in the report); the 10 mW budget bounds the driver size.
