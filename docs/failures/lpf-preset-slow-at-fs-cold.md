# lpf: the preset took 4.5 us at fs_cold

**Seen.** sscp bench, preset step (lpf alone, PRESET rising, VCTRL and C1 from 0.4 V to
VPRE = 1.05 V and from 1.4 V to 0.75 V, settled to 5 mV): `preset_us` 0.49 at tt, 1.32 at
ss_hot, 0.20 at ff_cold, 0.69 at sf_hot, but 4.46 at fs_cold, against the ~2 us the band
search allows, with the preset switches nfet_01v8_lvt W=10 L=0.5.

**Cause.** The lpf has no VDD pin: its switches are NMOS gated by PRESET itself (1.71 V at
fs_cold). Passing 1.05 V they have 0.66 V of gate-source voltage, and at -40 C with slow
NMOS their body-raised Vt takes nearly all of it, so they pass C1's 80 pF in weak inversion.
The brief sized them for ss_hot, where the heat lowers Vt.

**Fix.** W=40 L=0.5 (an exploratory sweep of W and L at fs_cold, not kept: W=10 4.45 us,
W=40 1.29 us, W=80 0.71 us; L=0.15 was twice as slow, the kit's short low-Vt NMOS having the
higher Vt). Off, the gate still sits at least 0.4 V below both sides, so the leakage stays
junction leakage (`lpf_leak_na` 0.05 at ss_hot before the change). A PMOS or a
complementary switch would need an inverted PRESET, that is a VDD pin on the lpf.
