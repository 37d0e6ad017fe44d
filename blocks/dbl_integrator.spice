* ------------------------------------------------------------------------------------------
* dbl_integrator.spice -- the doubler's half-period integrator, current-steered
* ------------------------------------------------------------------------------------------
* REBASE and VC (R16) are unused inside: the re-base servo is withdrawn
* (docs/failures/doubler-rebase-servo-withdrawn.md).
.subckt dbl_integrator T TB IB HOLD RST REBASE VC EP EN VDD VSS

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

* ---- switch drive: gp = NAND(T, enp, gnq), gn = NAND(TB, enn, gpq) (twins); gpq/gnq are gp/gn
* ---- after two inverters, so a side's switch closes only after the other side's has opened
* ---- (break before make: with both open for ~50 ps the source runs into the reservoir on s;
* ---- with both closed, the off side's cascode source fed the other side). hn = not gp,
* ---- hp = not gn. gd = NAND(gp, gn) through a slow gate opens the dump only in a hold.
XGP1 gp T VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 $ NAND3 pfet on T; W=4, nfets 6: a slow gp edge put this Vt into the branch's end time (6.4 ps per sigma at W=1, 1.3 at 4)
XGP2 gp enp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 $ NAND3 pfet on the enable
XGP5 gp gnq VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 $ NAND3 pfet on the other side's delayed gate
XGP3 gp T gpx VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 $ series nfets, T next to the output
XGP4 gpx enp gpy VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1  $ series nfet of the NAND3, same width
XGP6 gpy gnq VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1  $ series nfet of the NAND3, same width
XGN1 gn TB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 $ twin NAND3 on TB
XGN2 gn enn VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1  $ other half of the gate above
XGN5 gn gpq VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1  $ other half of the gate above
XGN3 gn TB gnx VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1  $ other half of the gate above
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

* ---- enables: enp is a latch open while T is low (D = not HOLD), enn a latch open while T is
* ---- high (D = enp): each changes only while its own side is idle, so a hold takes effect at a
* ---- T rising edge after a whole p/n pair and ends at a T rising edge (the plates freeze at the
* ---- bottom of their ramp and resume there). If HOLD stays high ~14 ns (no edge: stopped
* ---- crystal), clrb clears both latches at once; RST clears them too.
XHI1 holdb HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1  $ holdb = not HOLD: the latches' data
XHI2 holdb HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
XRH holdb hr VSS sky130_fd_pr__res_high_po W=0.35 L=108 $ ~100 kOhm
XCH hr VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ ~200 fF: ~14 ns to the threshold
XHI3 hrb hr VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1      $ long L on the slow ramp
XHI4 hrb hr VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1  $ other half of the gate above
* clrb = NOR(hrb, RST): low (enables cleared, source and sink in the dump) once HOLD has been high
* ~14 ns (a stopped crystal: no edge came to latch it) or while RST clears the plates (they then
* carry no current through the clearing switches)
XHI5 clrx hrb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1     $ NOR pfets in series, 2x
XHI7 clrb RST clrx VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1  $ second series pfet of the NOR, same width
XHI6 clrb hrb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
XHI8 clrb RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
* latch p: clocked inverter (open while T low) into a keeper; reset pulls enp low
XLP1 lpa holdb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ clocked inverter: pfet pair
XLP2 enpb T lpa VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1  $ clocked pfet (open while T is low)
XLP3 enpb TB lpb VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ nfet pair, open while TB high
XLP4 lpb holdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ clocked inverter's data nfet
XLP5 enp enpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ enp = not enpb
XLP6 enp enpb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
XLP7 enpb enp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 $ weak keeper
XLP8 enpb enp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1  $ other half of the gate above
XLP9 enpb clrb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ stopped-crystal clear: enpb high
* latch n: the same, open while T high, D = enp (twin)
XLN1 lna enp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1  $ clocked inverter's data pfet (twin of XLP1)
XLN2 ennb TB lna VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1  $ clocked pfet (open while T is high), twin of XLP2
XLN3 ennb T lnb VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
XLN4 lnb enp VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ clocked inverter's data nfet, twin of XLP4
XLN5 enn ennb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1  $ enn = not ennb, twin of XLP5
XLN6 enn ennb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
XLN7 ennb enn VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1  $ weak keeper, twin of XLP7
XLN8 ennb enn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1  $ other half of the gate above
XLN9 ennb clrb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1  $ other half of the gate above
Cw_holdb holdb VSS 2f $ * wire load
Cw_clrb clrb VSS 2f $ * wire load
Cw_hrb hrb VSS 2f $ * wire load
Cw_clrx clrx VSS 1f $ * wire load
Cw_enp enp VSS 2f $ * wire load
Cw_enn enn VSS 2f $ * wire load
Cw_enpb enpb VSS 2f $ * wire load
Cw_ennb ennb VSS 2f $ * wire load
.ends dbl_integrator
