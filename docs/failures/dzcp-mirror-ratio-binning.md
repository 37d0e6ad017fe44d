# dzcp: a 44-finger mirror gave 28 x, not 22 x

**Seen.** Exploratory DC run (a session's run folder, tt): the sink with a W=44 nf=44 output device
against a W=2 nf=2 diode gave 0.56 mA at VCTRL = 0.9 V instead of 0.44 mA. A check of single
devices at the same bias: W=1 nf=1 10.2 uA, W=2 nf=2 20.3 uA, W=44 nf=44 577 uA (13.1 uA a finger);
W=4 nf=4 even stops ngspice ("Pclm is not positive" in the bin it selects).

**Cause.** The kit's models pick their bin, and a width-dependent threshold shift, from the
device's total width, not its finger width: a wide multi-finger device is a different model from
the narrow diode it should copy.

**Fix.** Mirrors of identical unit devices with the instance multiplier (`m=`), e.g. the diode
`W=1 L=0.25 m=2` and the sink `W=1 L=0.25 m=40`; the ratios are then exact, and the output counts
were set from the measured DC and pulse currents (about 0.40 mA at DC, 0.45 mA in a pulse at tt).
