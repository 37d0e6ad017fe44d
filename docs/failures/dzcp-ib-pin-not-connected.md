# dzcp: the mirror's diode was not on the IB pin

**Seen.** First dead-zone ramp of pfd and dzcp (exploratory deck in a session's run folder,
tt, REF-to-CKDIV offset stepped 20 ps a cycle): no charge into VCTRL at any offset up to 1.44 ns,
the mirror gate at 0 V and the PMOS mirror gate at 1.76 V.

**Cause.** The diode-connected NMOS that terminates IB was drawn on an internal node `nb`, and the
port IB connected to nothing inside the subcircuit: the bias current had nowhere to go and the
mirrors were off.

**Fix.** The diode (and the EN-low pull-down and the mirror gates) sit on the port IB itself.
