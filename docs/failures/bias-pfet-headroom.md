# bias: no headroom in the PMOS mirrors, then a cascode bias that did not track

**Seen.** (1) First operating point at tt: with `pfet_01v8` mirrors (W=4 L=2, 4.4 uA) the
mirror gate sat at 0.54 V (Vsg 1.26 V; the kit's long pfet_01v8 has |Vt| ~1.0 V), IB_VCO
87.7 uA and the cascode gate at 0.28 V. (2) After moving to `pfet_01v8_lvt`, the cascode bias
diode (W=0.8 L=0.5 on I0) put the mirror drains 0.19 V below VDD: the mirrors were in triode
(IB_VCO 80.6 uA). (3) With the diode resized (W=0.42 L=2.4 on I0/2) the compliance held
0.4 % at tt but reached 1.65 % at ss_hot and 1.81 % at sf_hot (`ib_vco_dev_pct`, pin
0.4-1.2 V): the mirror drains sat 0.54-0.55 V below VDD there, and the cascodes left
saturation above ~0.95 V at the pin.

**Cause.** (1) pfet_01v8's threshold at long L. (2)-(3) The cascode bias diode ran at ~23x the
cascodes' current density and at a different L, so the mirror's drain voltage followed
mobility and Vt over corners instead of tracking the mirror's own overdrive.

**Fix.** lvt PMOS for mirrors, cascodes and the diode; cascodes W=8 L=1; the diode W=0.42
L=1.5 on I0/2. The mirror drains now sit 0.25-0.38 V below VDD at every corner and
`ib_vco_dev_pct` is 0.36 (tt), 0.62 (ss_hot), 0.39 (ff_cold), 0.69 (sf_hot), 0.53 (fs_cold).
