# Pump: K_d taken from the detector bench, not from the loop (R21)

**Seen.** The pump was sized on the sscp bench's K_d (4.26 uA/rad at G = 01, tt): ideal sine
sources through 100 ohm drive the detector. Finding R21 read the loop bench's detector gain,
0.91 V/rad against the sspd bench's 1.39, as an in-loop K_d of about 2.8 uA/rad.

**Measured in the loop's conditions** (model/fit.py kd(), as the model bench runs it, here run
outside signoff with each corner's header and cells): the detector with its dummy sampler and
the pump, IB from the bias block, on the tank's own impedance (coil, the rest of the tank's
capacitance, routes, the divider's and buffer's inputs, common mode held by the pair), at the
oscillator bench's swing; a coarse turn and a fine sweep about the lock point; before the
re-size:

| corner | swing | held SP - SN at lock | K_d G = 00 / 01 / 10 / 11 (uA/rad) |
|---|---|---|---|
| tt | 0.930 V | 1.30 V/rad | 3.01 / 3.80 / 4.81 / 5.81 |
| ss_hot | 0.891 V | 1.05 V/rad | 2.56 / 3.04 / 3.89 / 4.79 |
| ff_cold | 0.979 V | 1.50 V/rad | 3.16 / 4.40 / 5.47 / 6.36 |

**Cause.** The loop bench's 0.91 V/rad is the amplitude of a sine fitted to the held voltage
over a walk of the oscillator's phase, not its slope at the lock point. The held voltage is not
a sine: it is steep through zero (the NMOS switch that opens first holds more, sspd notes) and
flat at its peaks (0.84 V at tt), so the sine's amplitude reads 0.9 V/rad where the slope at
lock is 1.3 V/rad. The tank's impedance does cut K_d, but by 11 % (3.80 against the sscp
bench's 4.26), not by a third.

**Fix.** The pump's degeneration resistor from L = 88 to 85 um (~58 to ~56 kohm): K_d at G = 01
in the loop 3.88 uA/rad at tt (target 3.9; 3.879 in `signoff sim signoff/pll.toml model
--corner tt`), the sscp bench 4.35 (was 4.26); ripple (0.238 mV)
and leakage with EN low (1.1 pA) unchanged (sscp bench, tt). The pump's balance point, where its
net charge a cycle is zero, is SP - SN = +0.060 V at tt in the loop; the lock detector's window
is centred there.
