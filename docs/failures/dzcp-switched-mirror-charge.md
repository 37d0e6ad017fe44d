# dzcp: the switched mirrors dumped charge and lost current in short pulses

**Seen.** Exploratory runs in a session's run folder, tt.
1. Source switches (switch between the rail and the mirror's output device): each pulse of the
   dead-zone ramp moved a fixed ~94 fC on top of its I x t, and the UP current in a pulse was
   0.25-0.33 mA against 0.41 mA at DC. With UP driven for 5 ns: 0.25 mA at the start, rising to
   0.33 mA over 5 ns.
2. Drain switches of one device each: the PMOS switch, whose source follows VCTRL, dropped
   0.25 V at VCTRL = 0.9 V (it is barely on with |Vgs| = 1.15 V against the kit PMOS threshold),
   and an NMOS drain switch is off near VCTRL = 1.4 V for the same reason.

**Cause.** 1. While the source switch is open the output device keeps conducting and pulls its
floating source 0.6 V toward VCTRL, dumping that node's charge into VCTRL after every pulse; when
the switch closes, the source's jump couples through Cgs into the mirror gate and the current
sags while the gate recovers (a 5-10 ns time constant on the diode's gm). 2. A single-device
switch whose source sits at VCTRL loses its drive over part of the 0.4-1.4 V range.

**Fix.** Output devices with their sources on the rails, switched at their drains by transmission
gates (NMOS 10 um and PMOS 20 um in parallel), driven in both polarities; short (L 0.25) output
devices so the drain node is small; a 0.5 pF MIM on each mirror gate. With UP driven for 5 ns the
current is 0.40-0.42 mA throughout; over corners the pump delivers 0.34-0.48 mA for VCTRL
0.4-1.4 V (bench `fll`).
