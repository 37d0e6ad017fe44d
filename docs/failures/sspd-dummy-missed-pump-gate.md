# sspd: the dummy sampler did not carry the pump's input capacitance

**Seen.** With the sscp's input pair widened to nfet_01v8_lvt W=8 L=0.3, the same AC run as
the sspd bench's (track against hold, 3.2 GHz, exploratory deck, not kept) gave a tank load change of
7.1 fF a side with both sides at 0.4 V (40.5 fF in track, 33.4 fF in hold), 3 fF at 0.9 V; the
100 MHz spur budget wants under 1 fF (about -56 dBc a femtofarad on a 5 pF side).
A dummy hold node of plain MIM (+3 fF) matched only one level. A replica pair with
30 kohm resistor tails then matched at the crossing but left 0.8 fF at a side level of 1.15 V.

**Cause.** The pump's input gate is a good part of the main hold node's load, and its
capacitance moves with the level (the pair's sources follow the gate while its tail current
source holds), unlike a fixed capacitor; resistor tails follow differently.

**Fix.** The dummy hold nodes carry a replica of the sscp's input stage: the same pair
devices, the same degeneration, and 10 uA NMOS tails from a resistor-fed diode. The AC run is
now done with the tank at three points of its swing (VCOP, VCON = 0.9 V +- 0, 0.25, 0.5 V),
as the swing really sets them. With the final sscp: `tank_dc_ff` 0.40 (tt), 0.46 (ss_hot),
0.96 (ff_cold), 0.37 (sf_hot), 0.28 (fs_cold). Giving the replica's drains PMOS diode loads
like the sscp's brought ff_cold to 0.26 but ss_hot to 1.22 and fs_cold to 1.08, so its drains
stay on VDD; ff_cold is the corner with the least margin. The replica must follow any change
of the sscp's input stage.
