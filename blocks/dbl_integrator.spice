* ------------------------------------------------------------------------------------------
* dbl_integrator.spice -- the doubler's half-period integrator, current-steered
* ------------------------------------------------------------------------------------------
* REBASE and VC are unused inside: the replay below keeps the plates' state through a stop.
.subckt dbl_integrator T TB IB HOLD RST REBASE VC EP EN RUN VDD VSS

* ---- bias
XB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 $ 20 uA diode; L=2 for mirror accuracy
XB1 pb IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 $ 20 uA into the pfet diode
XB2 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 $ pfet diode for the source (lvt, wide: low Vdsat)
XB3 vcp1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 $ 5 uA for the switch-side pfet cascodes
XB4 vcp1 vcp1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=2 nf=1 $ weak diode: vcp1 ~0.86 V, source keeps ~0.28 V
XB5 vcp2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 $ 5 uA for the plate-side pfet cascodes
XB6 vcp2 vcp2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 $ weaker diode: vcp2 ~0.55 V for the plate-side cascodes
XB7 vcn1 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 $ 5 uA (1/4 of XB2) for the switch-side nfet cascodes
XB8 vcn1 vcn1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 nf=1 $ weak diode: vcn1 ~0.89 V, sink keeps ~0.29 V
XB9 vcn2 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 $ 5 uA for the plate-side nfet cascodes
XB10 vcn2 vcn2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=4 nf=1 $ weaker diode: vcn2 ~1.14 V for the plate-side cascodes
Cw_vcp2 vcp2 VSS 2f $ * wire load
Cw_vcn2 vcn2 VSS 2f $ * wire load
Cw_vcp1 vcp1 VSS 2f $ * wire load
Cw_vcn1 vcn1 VSS 2f $ * wire load
* decoupling of the cascode gates: the cascodes' gate capacitance kicks these nodes at every
* flip; on a stiff node that charge comes back at the next flip instead of leaving through the
* diode (a diode-fed gate node that moves was a Vd-dependent loss of source current)
XDC1 vcp1 VDD sky130_fd_pr__cap_mim_m3_1 W=16 L=16 $ 0.5 pF
XDC2 vcp2 VDD sky130_fd_pr__cap_mim_m3_1 W=16 L=16 $ 0.5 pF
XDC3 vcn1 VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 $ 0.5 pF
XDC4 vcn2 VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 $ 0.5 pF

* ---- source: 20 uA steered to p, n or the dump; each branch is cascoded twice after its switch,
* ---- so the common node s does not see which plate is driven (a plate-dependent s would trade
* ---- the charge of s's capacitance between the plates at every flip: a leak of Vd)
XS s pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 $ 20 uA; vds ~0.28 V
XSP ap gp s VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 $ steering switch to p (T high)
XSN an gn s VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 $ steering switch to n (T low), twin of XSP
XSD ad gd s VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 $ dump switch (hold), twin of XSP
XCP1 ap2 vcp1 ap VDD sky130_fd_pr__pfet_01v8_lvt W=128 L=1 nf=16 $ first cascode of the p branch; W=128: its Vt sets s in the p phase, and s's charge trades between the plates (5.5 ps of T1-T2 per sigma at W=32, 1.8 at 128)
XCP2 EP vcp2 ap2 VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 $ second cascode: R_out ~ (gm ro)^2 ro
XCN1 an2 vcp1 an VDD sky130_fd_pr__pfet_01v8_lvt W=128 L=1 nf=16 $ twin of XCP1 on the n branch
XCN2 EN vcp2 an2 VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4  $ twin of XCP2 on the n branch
XCD1 ad2 vcp1 ad VDD sky130_fd_pr__pfet_01v8_lvt W=128 L=1 nf=16 $ dump branch, same stack, into vcm
XCD2 vcm vcp2 ad2 VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4  $ dump branch, same stack as XCP2
Cw_s s VSS 3f $ * wire load
Cw_ap ap VSS 2f $ * wire load
Cw_an an VSS 2f $ * wire load
Cw_ad ad VSS 2f $ * wire load
Cw_ap2 ap2 VSS 2f $ * wire load
Cw_an2 an2 VSS 2f $ * wire load
Cw_ad2 ad2 VSS 2f $ * wire load

* ---- sink: 20 uA set by the common-mode loop, steered from n, p or the dump, the same way
XKP2 EP vcn2 bp2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 $ cascode next to the plate
XKP1 bp2 vcn1 bp VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=1 nf=4 $ cascode next to the switch; W=32: its Vt sets k in the p phase and the sink's current with it (9.1 ps of T1-T2 per sigma at W=8, 2.1 at 32; k also rises, deeper into the sink's saturation)
XKN2 EN vcn2 bn2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 $ twins on the n branch
XKN1 bn2 vcn1 bn VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=1 nf=4 $ twin of XKP1 on the n branch
XKD2 vcm vcn2 bd2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 $ dump branch from vcm
XKD1 bd2 vcn1 bd VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=1 nf=4  $ dump branch, same stack as XKP1
XWP bp hp k VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ sink switch from p (T low)
XWN bn hn k VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ sink switch from n (T high), twin of XWP
XWD bd hd k VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ dump switch, twin of XWP
XK k vgk VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2 $ sink, 2x the vgk diode: 20 uA
Cw_k k VSS 3f $ * wire load
Cw_bp bp VSS 2f $ * wire load
Cw_bn bn VSS 2f $ * wire load
Cw_bd bd VSS 2f $ * wire load
Cw_bp2 bp2 VSS 2f $ * wire load
Cw_bn2 bn2 VSS 2f $ * wire load
Cw_bd2 bd2 VSS 2f $ * wire load

* ---- the integrating capacitor: two MIMs in anti-parallel, so p and n carry equal strays.
* Current-steered, not a flipped capacitor: a flipped plate's strays cap the DC gain near 50;
* behind the cascodes R_eq is the branches' output resistance (> 100 MOhm, I R_eq > 2 kV)
XCI1 EP EN sky130_fd_pr__cap_mim_m3_1 W=47 L=47 $ 4.4 pF
XCI2 EN EP sky130_fd_pr__cap_mim_m3_1 W=47 L=47 $ 4.4 pF, reversed: Ci = 8.8 pF sets the DCC loop's crossover (~0.4 MHz with the corrector's k = 1)
* common-mode capacitors: make the common-mode loop's pole dominant (no differential charge)
XCMP EP VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF
XCMN EN VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF, twin
Cw_ep EP VSS 10f $ * wire load
Cw_en EN VSS 10f $ * wire load
XRSP EP RST vcm VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 $ clear: both plates to vcm (the bridge is in the dump meanwhile)
XRSN EN RST vcm VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 $ twin: Vd = 0 and the common mode defined

* ---- common-mode loop: sink = 4 x the current that the plates' sides draw from two pairs
* ---- (p vs vcm and n vs vcm, each with its own tail, so the sense is odd in each plate: its
* ---- error from the plates' difference scales with the common-mode error, not with Vd*ripple;
* ---- one shared tail had made the sink follow Vd*ripple, a leak of ~8 MOhm)
XC1A ds EP cta VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 $ sense: gates only, no charge taken from Ci
XC2A VDD vcm cta VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 $ reference of pair A at vcm ~ VDD/2
XCTA cta IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 $ 5 uA tail of pair A
XC1B ds EN ctb VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 $ twin pair B on n
XC2B VDD vcm ctb VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1  $ reference of pair B, twin of XC2A
XCTB ctb IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1  $ 5 uA tail of pair B, twin of XCTA
XC3 ds ds VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 $ 5 uA at balance
XC4 vgk ds VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 $ x2: 10 uA into the sink's diode
XC5 vgk vgk VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 $ sink diode
Cw_ds ds VSS 2f $ * wire load
Cw_vgk vgk VSS 2f $ * wire load
* common-mode target and dump node vcm 0.81 V at tt (0.74-0.86 V over corners): an nfet diode
* from VDD over a pfet diode to VSS, 12-33 uA (about 2 kOhm, estimated): in a hold or RST the
* source dumps into vcm and the sink takes from it, and only their difference loads it. The
* plates sit 50-150 mV above vcm (0.87-0.90 V): at 1.71 V and 105 C the plate-side pfet cascodes
* keep 0.19-0.23 V against their 0.18 V of Vdsat
XV1 VDD VDD vcm VSS sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 $ upper diode
XV2 VSS VSS vcm VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=2 nf=1 $ lower diode, wide: a vcm low enough for XCP2 at 1.71 V and 105 C
XDC5 vcm VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 $ 0.5 pF: holds vcm through the flips of the dump

* ---- switch drive: gp = NAND(ti, enp, gnq), gn = NAND(tbi, enn, gpq) (twins); gpq/gnq are gp/gn
* ---- after two inverters, so a side's switch closes only after the other side's has opened
* ---- (break before make: with both open for ~50 ps the source runs into the reservoir on s;
* ---- with both closed, the off side's cascode source fed the other side). hn = not gp,
* ---- hp = not gn. gd = NAND(gp, gn) through a slow gate opens the dump only in a hold.
XGP1 gp ti VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 $ NAND3 pfet on ti; W=4, nfets 6: a slow gp edge put this Vt into the branch's end time (6.4 ps per sigma at W=1, 1.3 at 4)
XGP2 gp enp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 $ NAND3 pfet on the enable
XGP5 gp gnq VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 $ NAND3 pfet on the other side's delayed gate
XGP3 gp ti gpx VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 $ series nfets, ti next to the output
XGP4 gpx enp gpy VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1  $ series nfet of the NAND3, same width
XGP6 gpy gnq VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1  $ series nfet of the NAND3, same width
XGN1 gn tbi VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 $ twin NAND3 on tbi
XGN2 gn enn VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1  $ other half of the gate above
XGN5 gn gpq VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1  $ other half of the gate above
XGN3 gn tbi gnx VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1  $ other half of the gate above
XGN4 gnx enn gny VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1  $ series nfet of the NAND3, twin of XGP4
XGN6 gny gpq VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1  $ series nfet of the NAND3, twin of XGP6
XDP1 gpi gp VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 $ gpq = gp through two inverters
XDP2 gpi gp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1  $ other half of the gate above
XDP3 gpq gpi VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1  $ second inverter of the gp delay (break before make)
XDP4 gpq gpi VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1  $ other half of the gate above
XDN1 gni gn VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 $ twin: gnq
XDN2 gni gn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1  $ other half of the gate above
XDN3 gnq gni VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1  $ second inverter of the gn delay, twin of XDP3
XDN4 gnq gni VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1  $ other half of the gate above
XHN1 hn gp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ hn = not gp
XHN2 hn gp VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
XHP1 hp gn VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ hp = not gn, twin
XHP2 hp gn VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
XGD1 gd gp VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 $ gd = NAND(gp, gn); long nfets and
XGD2 gd gn VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 $ a load cap: the 50 ps break does not reach it
* two half-width series stacks in opposite order: the NAND treats gp and gn alike
XGD3 gd gp gdx VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1  $ other half of the gate above
XGD4 gdx gn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1  $ series nfet of the first stack
XGD5 gd gn gdy VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1  $ second stack, inputs in the other order
XGD6 gdy gp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1  $ second stack, inputs in the other order
XCGD gd VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ ~30 fF: gd falls in ~1 ns
XHD1 hd gd VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 $ hd = not gd
XHD2 hd gd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1  $ other half of the gate above
Cw_gp gp VSS 2f $ * wire load
Cw_gn gn VSS 2f $ * wire load
Cw_hp hp VSS 2f $ * wire load
Cw_hn hn VSS 2f $ * wire load
Cw_gd gd VSS 2f $ * wire load
Cw_hd hd VSS 2f $ * wire load
Cw_gpd gpq VSS 2f $ * wire load
Cw_gnd gnq VSS 2f $ * wire load
Cw_gpi gpi VSS 2f $ * wire load
Cw_gni gni VSS 2f $ * wire load

* ---- the bridge's own T: ti = T, tbi = TB, swapped while f1m (f1 late) is high (the replay below); the
* ---- pass gates add one equal delay to both, so T1 - T2 is unchanged
XMA1 T f1mb ti VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 $ T -> ti while f1m low
XMA2 T f1m ti VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 $ other half of the pass gate above
XMA3 TB f1m ti VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 $ TB -> ti while f1m high
XMA4 TB f1mb ti VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 $ other half of the pass gate above
XMB1 TB f1mb tbi VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 $ twin: TB -> tbi while f1m low
XMB2 TB f1m tbi VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 $ other half of the pass gate above
XMB3 T f1m tbi VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 $ T -> tbi while f1m high
XMB4 T f1mb tbi VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 $ other half of the pass gate above
Cw_ti ti VSS 2f $ * wire load
Cw_tbi tbi VSS 2f $ * wire load

* ---- watchdog: wd ramps through 105 kOhm into 200 fF and is cleared for ~0.4 ns at each edge
* ---- of ti (ti with tbi ~0.4 ns late, or tbi with ti late); fire ~18 ns after the last edge
* ---- (~13.5 ns at the fast passives, above the 11 ns half-period of an uncorrected 45 % crystal;
* ---- MISS, from the same kinds of R and C, comes ~2.5 ns later at tt)
XTD1 tid1 ti VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 $ slow inverter: the clear's width
XTD2 tid1 ti VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 $ other half of the gate above
XTD3 tid tid1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 $ tid = ti, ~0.4 ns late
XTD4 tid tid1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ other half of the gate above
XTE1 tbid1 tbi VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 $ twin on tbi: equal loads
XTE2 tbid1 tbi VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 $ other half of the gate above
XTE3 tbid tbid1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 $ tbid = tbi, ~0.4 ns late
XTE4 tbid tbid1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ other half of the gate above
XWK1 wd ti wk1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 $ clear after ti rises: ti and tbid both high
XWK2 wk1 tbid VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 $ series nfet of the clear
XWK3 wd tbi wk2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 $ clear after ti falls: tbi and tid both high
XWK4 wk2 tid VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 $ series nfet of the clear
XWK5 wd arm VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ held clear from RST until the first edge after it; W=1 sinks the 105 kOhm's 17 uA at a few mV
* arm: set by RST, cleared by the first edge of ti after it (the clear's own two conditions).
* Until then the bridge has integrated nothing and there is no overrun to replay, so a static
* T after the reset fires no watchdog, whichever of INT_RST and RSTN is released first
XAR1 arm rstb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ RST sets arm; W=1 overrides the L=1 keeper at once
XAR2 arm ti ar1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ ti and tbid high: ti rose; W=1 pairs pull arm past the keeper within the ~0.4 ns clear
XAR3 ar1 tbid VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ series nfet
XAR4 arm tbi ar2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ tbi and tid high: ti fell; the twin load on tbi
XAR5 ar2 tid VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ series nfet
XAR6 armb arm VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 $ armb = not arm
XAR7 armb arm VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ other half of the gate above
XAR8 arm armb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 $ weak keeper
XAR9 arm armb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 $ other half of the gate above
XWR VDD wd VSS sky130_fd_pr__res_high_po W=0.35 L=113 $ ~105 kOhm: fire ~18 ns after the last edge at tt (scaled from 22.3 ns at 130 kOhm)
XWC wd VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ ~200 fF
XWI1 wdb wd VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 $ long L on the slow ramp
XWI2 wdb wd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 $ other half of the gate above
XWI3 fire wdb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ fire = wd past the threshold
XWI4 fire wdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ other half of the gate above
Cw_tid1 tid1 VSS 2f $ * wire load
Cw_tbid1 tbid1 VSS 2f $ * wire load
Cw_tid tid VSS 2f $ * wire load
Cw_tbid tbid VSS 2f $ * wire load
Cw_wdb wdb VSS 2f $ * wire load
Cw_fire fire VSS 2f $ * wire load
Cw_arm arm VSS 2f $ * wire load
Cw_armb armb VSS 1f $ * wire load

* ---- replay: the first fire sets f1, which swaps ti and tbi (through f1m, late by as much as
* ---- the park's path): the bridge runs the other way through its own drive, and the watchdog,
* ---- restarted by that edge, fires again one overrun later; that fire sets f2 (f1x, f1 ~6 ns
* ---- late, keeps it from the first) and f2 parks the bridge (pk): the plates are back where
* ---- the last edge left them. An edge of T's own while parked (wdb with pk) clears both
XF1 f1a pk VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 $ f1 = AOI211(pk wdb, RST, f1b): pfet stack
XF2 f1a wdb VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 $ other half of the gate above
XF3 f1c RST f1a VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 $ series pfet
XF4 f1 f1b f1c VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 $ series pfet
XF5 f1 pk f1m1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ nfets: pk and wdb in series
XF6 f1m1 wdb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ other half of the gate above
XF7 f1 RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ other half of the gate above
XF8 f1 f1b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ other half of the gate above
XF9 f1d fire VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ f1b = NOR(fire, f1)
XF10 f1b f1 f1d VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ series pfet of the NOR
XF11 f1b fire VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ other half of the gate above
XF12 f1b f1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ other half of the gate above
XFX1 f1xb f1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 $ f1x = f1 ~6 ns late (past the swap and its edge): weak into 100 fF
XFX2 f1xb f1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 $ other half of the gate above
XFXC f1xb VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ ~100 fF
XFX3 f1x f1xb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 $ restoring inverter
XFX4 f1x f1xb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ other half of the gate above
XG1 f2a pk VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 $ f2 = AOI211(pk wdb, RST, f2b): the same latch
XG2 f2a wdb VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 $ other half of the gate above
XG3 f2c RST f2a VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 $ series pfet
XG4 f2 f2b f2c VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 $ series pfet
XG5 f2 pk f2m1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ nfets: pk and wdb in series
XG6 f2m1 wdb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ other half of the gate above
XG7 f2 RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ other half of the gate above
XG8 f2 f2b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ other half of the gate above
XG9 f2d fire VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ f2b = AOI21(fire f1x, f2)
XG10 f2d f1x VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ other half of the gate above
XG11 f2b f2 f2d VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ series pfet
XG12 f2b fire f2e VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ fire and f1x in series
XG13 f2e f1x VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ other half of the gate above
XG14 f2b f2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ other half of the gate above
* park: f2 through three slow inverters (a3 = not f2, ~0.5 ns late), then pk; the swap takes
* f1 through two slow inverters with a load (f1mb, f1m), which stand for that chain and the
* park's clear, latch and enable gates: the replay's two ends come through equal delays
XPA1 a1 f2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 $ slow inverter chain, ~0.15 ns a stage
XPA2 a1 f2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 $ other half of the gate above
XPA3 a2 a1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 $ second stage
XPA4 a2 a1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 $ other half of the gate above
XPA5 a3 a2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 $ third stage
XPA6 a3 a2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 $ other half of the gate above
XPA7 pk a3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ pk = f2 late: the park
XPA8 pk a3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ other half of the gate above
XPB1 f1mb f1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 $ slow inverter into 35 fF
XPB2 f1mb f1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 $ other half of the gate above
XPBC f1mb VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ ~35 fF: sets the swap's delay against the park's
XPB3 f1m f1mb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 $ f1m drives the pass gates with f1mb
XPB4 f1m f1mb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ other half of the gate above
Cw_f1 f1 VSS 3f $ * wire load
Cw_f1b f1b VSS 3f $ * wire load
Cw_f2 f2 VSS 2f $ * wire load
Cw_f2b f2b VSS 2f $ * wire load
Cw_f1x f1x VSS 2f $ * wire load
Cw_a3 a3 VSS 2f $ * wire load
Cw_pk pk VSS 2f $ * wire load
Cw_f1m f1m VSS 4f $ * wire load

* ---- tp: ti at the park while the bridge ran (a stop in a hold leaves tp as the hold set it).
* ---- tp low: the plates were parked where a T-low half ends, and the enables come back p
* ---- first (D of enp = not HOLD, D of enn = enp); tp high: where a T-high half ends, n first.
* ---- Open from f2 until a3 falls, while enp or enn (runa) is high
XRA1 runa enpb VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 $ runa = NAND(enpb, ennb) = enp OR enn
XRA2 runa ennb VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 $ other half of the gate above
XRA3 runa enpb ruy VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ NAND nfets in series
XRA4 ruy ennb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ other half of the gate above
XTL1 tpa ti VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 $ clocked inverter ti -> tpb: data pfet
XTL2 tpe a1 tpa VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 $ clock pfets: a1 (not f2) and pk low
XTL9 tpb pk tpe VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 $ series clock pfet
XTL3 tpb f2 tpc VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ clock nfets: f2, a3 and runa high
XTL10 tpc a3 tpf VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ series clock nfet
XTL11 tpf runa tpg VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ series clock nfet
XTL4 tpg ti VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ data nfet
XTL5 tp tpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ tp = not tpb
XTL6 tp tpb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ other half of the gate above
XTL7 tpb tp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 $ weak keeper
XTL8 tpb tp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 $ other half of the gate above
XTD5 VDD tbi VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 $ dummy gates on tbi: tp's data loads ti alone
XTD6 VSS tbi VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ other half of the dummy above
XTL14 tpb rstb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ RST sets tp low: the enables come back p first
XTL15 rstb RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 $ rstb = not RST
XTL16 rstb RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ other half of the gate above
XTL12 tpn tp VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 $ tpn = not tp, for the pass gates
XTL13 tpn tp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ other half of the gate above
Cw_tp tp VSS 2f $ * wire load
Cw_tpb tpb VSS 2f $ * wire load
Cw_tpn tpn VSS 2f $ * wire load
Cw_rstb rstb VSS 2f $ * wire load
Cw_runa runa VSS 2f $ * wire load

* ---- the latches' data through pass gates: dp = tp ? enn : holdb, dn = tp ? holdb : enp
* holdb = NAND(HOLD, rpb), rpb = NAND(f1, a3): HOLD does not reach the latches while the replay
* runs (MISS, and with it HOLD, may come then); from the park on it does, and agrees with the clear
XHR1 rpb f1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1  $ NAND pfets
XHR2 rpb a3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
XHR3 rpb f1 hrx VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ NAND nfets in series
XHR4 hrx a3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
XHI1 holdb HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1  $ NAND pfets
XHI3 holdb rpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1  $ other half of the gate above
XHI2 holdb HOLD hdx VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1  $ NAND nfets in series
XHI4 hdx rpb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1  $ other half of the gate above
Cw_rpb rpb VSS 2f $ * wire load
XDA1 holdb tpn dp VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ holdb -> dp while tp low
XDA2 holdb tp dp VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 $ other half of the pass gate above
XDA3 enn tp dp VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ enn -> dp while tp high
XDA4 enn tpn dp VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 $ other half of the pass gate above
XDB1 holdb tp dn VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ holdb -> dn while tp high
XDB2 holdb tpn dn VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 $ other half of the pass gate above
XDB3 enp tpn dn VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ enp -> dn while tp low
XDB4 enp tp dn VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 $ other half of the pass gate above
Cw_holdb holdb VSS 2f $ * wire load
Cw_dp dp VSS 2f $ * wire load
Cw_dn dn VSS 2f $ * wire load

* ---- enables: enp is a latch open while ti is low (D = dp), enn a latch open while ti is high
* ---- (D = dn): each changes only while its own side is idle, so a hold takes effect after a
* ---- whole pair and ends where it began. pk (the park) and RST clear both at once
XHI5 clrx pk VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1     $ clrb = NOR(pk, RST): pfets in series, 2x
XHI7 clrb RST clrx VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1  $ second series pfet of the NOR, same width
XHI6 clrb pk VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
XHI8 clrb RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
* latch p: clocked inverter (open while ti low) into a keeper; the clear pulls enp low
XLP1 lpa dp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ clocked inverter: pfet pair
XLP2 enpb ti lpa VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1  $ clocked pfet (open while ti is low)
XLP3 enpb tbi lpb VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ nfet pair, open while tbi high
XLP4 lpb dp VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ clocked inverter's data nfet
XLP5 enp enpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ enp = not enpb
XLP6 enp enpb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
XLP7 enpb enp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 $ weak keeper
XLP8 enpb enp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1  $ other half of the gate above
XLP9 enpb clrb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ clear: enpb high
* latch n: the same, open while ti high, D = dn (twin)
XLN1 lna dn VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1  $ clocked inverter's data pfet (twin of XLP1)
XLN2 ennb tbi lna VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1  $ clocked pfet (open while ti is high), twin of XLP2
XLN3 ennb ti lnb VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
XLN4 lnb dn VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ clocked inverter's data nfet, twin of XLP4
XLN5 enn ennb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1  $ enn = not ennb, twin of XLP5
XLN6 enn ennb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
XLN7 ennb enn VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1  $ weak keeper, twin of XLP7
XLN8 ennb enn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1  $ other half of the gate above
XLN9 ennb clrb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1  $ clear: ennb high
* RUN = enn: the corrector transfers only in a T-low half the bridge integrates
XRU1 RUN ennb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ RUN = not ennb
XRU2 RUN ennb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ other half of the gate above
Cw_clrb clrb VSS 2f $ * wire load
Cw_clrx clrx VSS 1f $ * wire load
Cw_enp enp VSS 2f $ * wire load
Cw_enn enn VSS 2f $ * wire load
Cw_enpb enpb VSS 2f $ * wire load
Cw_ennb ennb VSS 2f $ * wire load
Cw_RUN RUN VSS 2f $ * wire load
.ends dbl_integrator
