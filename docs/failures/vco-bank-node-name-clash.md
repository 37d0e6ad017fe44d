# vco: bank switch nodes shorted to the bit inputs

**Seen.** First transient of the oscillator (exploratory deck, tt): the operating point showed
about 107 uA flowing out of each bit source B0..B2 and the transient stopped with "timestep too
small" at 31 ps.

**Cause.** The bank's internal nodes were named `a0..a3` and `b0..b3`. SPICE names are case
insensitive, so `b0` was the port `B0`: one side of every switch and its bias resistor sat on
the bit input.

**Fix.** The internal nodes are `spK` and `snK` (switch plus/minus side); no internal node of
the block shares a name with a port.
