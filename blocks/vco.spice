* ------------------------------------------------------------------------------------------
* vco.spice -- LC oscillator core: cross-coupled pairs, varactors, 4-bit bank
* ------------------------------------------------------------------------------------------
* Diffusion areas: 0.29 um stripes, ad = as = 0.145*W, pd = ps = W (gate edge included).
.subckt vco VCOP VCON VCTRL B3 B2 B1 B0 IB EN VDD VSS
* ---- cross-coupled pairs: gm_n + gm_p ~ 40 mS at 2 mA each, > 3 x 2/R_p (R_p ~200 Ohm) for a sure
* start-up; wide devices keep the tail ~0.35 V above VSS at ~0.9-1.15 V differential peak.
* The PMOS pair is DC-coupled: its Vsg at the tail current sets the tank's common mode (~0.98 V in
* oscillation, tt). The NMOS gates are AC-coupled and sit at VBN, so the supply holds Vsg_p + Vds_t,
* not Vsg_p + Vgs_n + Vds_t: at ss, 1.71 V, -40 C the two thresholds alone take 1.56 V
XMN1 VCOP gn1 tail VSS sky130_fd_pr__nfet_01v8_lvt W=64 L=0.15 nf=16 ad=9.3 as=9.3 pd=64 ps=64 ; lvt: tail headroom at CM ~0.95 V
XMN2 VCON gn2 tail VSS sky130_fd_pr__nfet_01v8_lvt W=64 L=0.15 nf=16 ad=9.3 as=9.3 pd=64 ps=64 ; matched to XMN1
XCN1 VCON gn1 sky130_fd_pr__cap_mim_m3_1 W=28 L=28 ; 1.6 pF, ~10 x the NMOS gate: 0.9 of the swing reaches it
XCN2 VCOP gn2 sky130_fd_pr__cap_mim_m3_1 W=28 L=28 ; coupling, other side
XRN1 gn1 VBN VSS sky130_fd_pr__res_high_po W=0.35 L=21 ; 20 kOhm gate feed: 32 ns with XCN1, its noise 1/100 of the tank's
XRN2 gn2 VBN VSS sky130_fd_pr__res_high_po W=0.35 L=21 ; gate feed, other side
XMP1 VCOP VCON VDD VDD sky130_fd_pr__pfet_01v8 W=128 L=0.15 nf=32 ad=18.6 as=18.6 pd=128 ps=128 ; Vsg at 2 mA sets the tank CM ~0.95 V
XMP2 VCON VCOP VDD VDD sky130_fd_pr__pfet_01v8 W=128 L=0.15 nf=32 ad=18.6 as=18.6 pd=128 ps=128 ; matched to XMP1
* ---- tail: 36 x the IB diode, L = 0.5 for output resistance and lower flicker
XMD IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=2 ; IB_VCO 100 uA diode, one unit of the tail
XMT tail gt VSS VSS sky130_fd_pr__nfet_01v8 W=576 L=0.5 nf=72 ad=84 as=84 pd=576 ps=576 ; 36 units: ~3.8 mA at the tail's Vds (7.2 mW in all)
XCT tail VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.8 pF shunts the tail's noise at 2f0
* ---- enable and the mirror's noise filter (R 40 k, C 1.8 pF: pole ~2 MHz)
XMEN IB EN gq VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; passes the diode voltage while EN is high
XRF gq gt VSS sky130_fd_pr__res_high_po W=0.35 L=42 ; ~40 kOhm filter resistor
XCF gt VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 ; 1.8 pF filter capacitor
XMOFF gt ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; turns the tail off while EN is low
XMEI1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; EN inverter
XMEI2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; EN inverter
* ---- varactors: three sections of inversion-mode NMOS varactors (kit nfet_01v8_lvt, BSIM4: the
* kit varactor's model failed at 5 ps steps, docs/failures/vco-varactor-5ps-step.md).
* Gate on the tank side, AC-coupled and biased at VBk through 10 kOhm; source and drain on
* VCTRL; body on VSS (the substrate), so the gate never accumulates and C-V is monotonic:
* C is high while VBk - VCTRL exceeds Vt (inversion) and falls to the overlap and depletion
* capacitance as VCTRL rises, so frequency rises with VCTRL. Each section's small-signal step is
* centred at VCTRL ~ 0.85 VBk - 0.3 V (0.39, 0.82, 1.16 V at the taps' 0.82, 1.31, 1.72 V, tt),
* spread by the ~0.4 V peak swing on the gates. Outer sections larger (12:5:12) keep K_vco within
* 70-78 MHz/V over 0.4-1.4 V (tt, band 6). lvt: its lower Vt lets VB3 < VDD put the top step
* below VCTRL 1.4 V. Unit W=5 L=0.5: ~20.5 fF in inversion, ~5 fF depleted; L = 0.5, not 0.15,
* for that ratio (overlap weighs less); Q ~40 in inversion from the channel's resistance (an
* estimate: the kit's quasi-static model shows Q ~400). Diffusions are on VCTRL, not on the tank.
XCC1P VCOP g1p sky130_fd_pr__cap_mim_m3_1 W=21.6 L=21.6 ; coupling ~0.93 pF, ~3.8 x the section's Cmax
XCC1N VCON g1n sky130_fd_pr__cap_mim_m3_1 W=21.6 L=21.6 ; coupling, other side
XV1P VCTRL g1p VCTRL VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=0.5 nf=12 ad=8.7 as=8.7 pd=60 ps=60 ; section 1: 12 units, ~245 fF max per side
XV1N VCTRL g1n VCTRL VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=0.5 nf=12 ad=8.7 as=8.7 pd=60 ps=60 ; section 1, other side
XRB1P g1p VB1 VSS sky130_fd_pr__res_high_po W=0.35 L=9.3 ; 10 kOhm bias feed: >> R_p, low noise, ~10 ns settling of the gate's DC
XRB1N g1n VB1 VSS sky130_fd_pr__res_high_po W=0.35 L=9.3 ; bias feed, other side
XCC2P VCOP g2p sky130_fd_pr__cap_mim_m3_1 W=14 L=14 ; section 2 coupling ~0.39 pF, ~3.8 x its Cmax
XCC2N VCON g2n sky130_fd_pr__cap_mim_m3_1 W=14 L=14 ; section 2 coupling
XV2P VCTRL g2p VCTRL VSS sky130_fd_pr__nfet_01v8_lvt W=25 L=0.5 nf=5 ad=3.6 as=3.6 pd=25 ps=25 ; section 2: 5 units, ~100 fF max per side
XV2N VCTRL g2n VCTRL VSS sky130_fd_pr__nfet_01v8_lvt W=25 L=0.5 nf=5 ad=3.6 as=3.6 pd=25 ps=25 ; section 2
XRB2P g2p VB2 VSS sky130_fd_pr__res_high_po W=0.35 L=9.3 ; bias feed
XRB2N g2n VB2 VSS sky130_fd_pr__res_high_po W=0.35 L=9.3 ; bias feed
XCC3P VCOP g3p sky130_fd_pr__cap_mim_m3_1 W=21.6 L=21.6 ; section 3 coupling
XCC3N VCON g3n sky130_fd_pr__cap_mim_m3_1 W=21.6 L=21.6 ; section 3 coupling
XV3P VCTRL g3p VCTRL VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=0.5 nf=12 ad=8.7 as=8.7 pd=60 ps=60 ; section 3
XV3N VCTRL g3n VCTRL VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=0.5 nf=12 ad=8.7 as=8.7 pd=60 ps=60 ; section 3
XRB3P g3p VB3 VSS sky130_fd_pr__res_high_po W=0.35 L=9.3 ; bias feed
XRB3N g3n VB3 VSS sky130_fd_pr__res_high_po W=0.35 L=9.3 ; bias feed
* bias ladder VDD..VSS, 39 uA (46 kOhm): VB1 0.82, VBN 0.91, VB2 1.31, VB3 1.72 V at VDD 1.8 V (op at tt;
* each poly resistor's ends add ~1 um of length); VB3 near VDD: the top section's step must
* sit below VCTRL 1.4 V. At VCTRL 0.4 V, code 0, the top section's gate-to-channel voltage
* peaks at 1.82 V (tt) and 1.94 V (ff_cold, VDD 1.89 V) in steady oscillation;
* low impedance and 2 pF a tap keep the taps' noise off the varactors
XRL4 VDD VB3 VSS sky130_fd_pr__res_high_po W=0.35 L=1.17 ; ladder top, 0.08 V
XRL3 VB3 VB2 VSS sky130_fd_pr__res_high_po W=0.35 L=9.39 ; ladder, 0.40 V
XRL2 VB2 VBN VSS sky130_fd_pr__res_high_po W=0.35 L=9.44 ; ladder, 0.41 V
XRL5 VBN VB1 VSS sky130_fd_pr__res_high_po W=0.35 L=1.29 ; ladder, 0.09 V: VBN near the tank's CM, the tail as before at tt
XRL1 VB1 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=19.95 ; ladder bottom, 0.82 V
XCB1 VB1 VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32 ; decouples the tap (2 pF)
XCB2 VB2 VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32 ; decouples the tap
XCB3 VB3 VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32 ; decouples the tap
XCBN VBN VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32 ; decouples the tap
* ---- fixed tank capacitance: two MIMs in antiparallel across the tank (1.5 pF differential),
* so that L = 1.0 nH meets 3.2 GHz near mid-band with ~2.5 pF in all; sized to centre the
* band table between the ss_hot (MIM +11.5 %) and ff_cold (MIM -11 %) shifts of ~150 MHz
XCF1 VCOP VCON sky130_fd_pr__cap_mim_m3_1 W=19.4 L=19.4 ; 0.75 pF, top plate on VCOP
XCF2 VCON VCOP sky130_fd_pr__cap_mim_m3_1 W=19.4 L=19.4 ; 0.75 pF, top plate on VCON (symmetry)
* ---- bank: a bit at 1 switches its capacitance in (code 0 the highest band, 15 the lowest).
* Bit k = MIM (2^k x 8.36x8.36 um, ~145 fF) - switch - MIM (nodes spK, snK) across
* the tank; LSB step ~40 MHz near 3.2 GHz (bands ~1.8 steps wide at tt, ~1.6 at ss_hot). The switch's
* nodes sit at 0 V through 20 kOhm from BkB when on, at VDD when off (reverse-biased junctions,
* less off-state capacitance). Each bit input sees one small inverter; a second one (BkD) drives
* the switch's gate (up to ~0.9 pF for B3). Switch W scales with the weight: R_on ~30 Ohm at
* the LSB keeps each bit's Q ~ 25. L = 0.3, not 0.15 or 0.25: there a fully-on switch at
* Vds = 0 fails ngspice's operating point at ff_cold and fs_cold (see docs/failures).
XI0N B0B B0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; bit inverter
XI0P B0B B0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; bit inverter
XJ0N B0D B0B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; drives the switch gate, so the logic sees a small load
XJ0P B0D B0B VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ; switch gate driver
XCB0P VCOP sp0 sky130_fd_pr__cap_mim_m3_1 W=8.36 L=8.36 ; LSB unit
XCB0N VCON sn0 sky130_fd_pr__cap_mim_m3_1 W=8.36 L=8.36 ; LSB unit
XS0 sp0 B0D sn0 VSS sky130_fd_pr__nfet_01v8 W=42 L=0.3 nf=7 ad=6.1 as=6.1 pd=42 ps=42 ; LSB switch, R_on ~30 Ohm
XR0A sp0 B0B VSS sky130_fd_pr__res_high_po W=0.35 L=21 ; 20 kOhm bias
XR0B sn0 B0B VSS sky130_fd_pr__res_high_po W=0.35 L=21 ; 20 kOhm bias
XI1N B1B B1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; bit inverter
XI1P B1B B1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; bit inverter
XJ1N B1D B1B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; drives the switch gate, so the logic sees a small load
XJ1P B1D B1B VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ; switch gate driver
XCB1P VCOP sp1 sky130_fd_pr__cap_mim_m3_1 W=11.82 L=11.82 ; 2 units
XCB1N VCON sn1 sky130_fd_pr__cap_mim_m3_1 W=11.82 L=11.82 ; 2 units
XS1 sp1 B1D sn1 VSS sky130_fd_pr__nfet_01v8 W=84 L=0.3 nf=14 ad=12.2 as=12.2 pd=84 ps=84 ; 2 x LSB switch
XR1A sp1 B1B VSS sky130_fd_pr__res_high_po W=0.35 L=21 ; 20 kOhm bias
XR1B sn1 B1B VSS sky130_fd_pr__res_high_po W=0.35 L=21 ; 20 kOhm bias
XI2N B2B B2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; bit inverter
XI2P B2B B2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; bit inverter
XJ2N B2D B2B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; drives the switch gate, so the logic sees a small load
XJ2P B2D B2B VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ; switch gate driver
XCB2P VCOP sp2 sky130_fd_pr__cap_mim_m3_1 W=16.72 L=16.72 ; 4 units
XCB2N VCON sn2 sky130_fd_pr__cap_mim_m3_1 W=16.72 L=16.72 ; 4 units
XS2 sp2 B2D sn2 VSS sky130_fd_pr__nfet_01v8 W=168 L=0.3 nf=28 ad=24.4 as=24.4 pd=168 ps=168 ; 4 x LSB switch
XR2A sp2 B2B VSS sky130_fd_pr__res_high_po W=0.35 L=21 ; 20 kOhm bias
XR2B sn2 B2B VSS sky130_fd_pr__res_high_po W=0.35 L=21 ; 20 kOhm bias
XI3N B3B B3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; bit inverter
XI3P B3B B3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; bit inverter
XJ3N B3D B3B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; drives the switch gate, so the logic sees a small load
XJ3P B3D B3B VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ; switch gate driver
XCB3P VCOP sp3 sky130_fd_pr__cap_mim_m3_1 W=23.65 L=23.65 ; 8 units
XCB3N VCON sn3 sky130_fd_pr__cap_mim_m3_1 W=23.65 L=23.65 ; 8 units
XS3 sp3 B3D sn3 VSS sky130_fd_pr__nfet_01v8 W=336 L=0.3 nf=56 ad=48.7 as=48.7 pd=336 ps=336 ; 8 x LSB switch
XR3A sp3 B3B VSS sky130_fd_pr__res_high_po W=0.35 L=21 ; 20 kOhm bias
XR3B sn3 B3B VSS sky130_fd_pr__res_high_po W=0.35 L=21 ; 20 kOhm bias
* ---- wire loads (estimates until drawn) on the nodes that carry the oscillation; the tank's
* ---- outside loads (route, detector, divider, buffer) are the bench's
Cw_tail tail VSS 5f $ * wire load
Cw_gn1 gn1 VSS 3f $ * wire load
Cw_gn2 gn2 VSS 3f $ * wire load
Cw_g1p g1p VSS 2f $ * wire load
Cw_g1n g1n VSS 2f $ * wire load
Cw_g2p g2p VSS 2f $ * wire load
Cw_g2n g2n VSS 2f $ * wire load
Cw_g3p g3p VSS 2f $ * wire load
Cw_g3n g3n VSS 2f $ * wire load
Cw_sp0 sp0 VSS 2f $ * wire load
Cw_sn0 sn0 VSS 2f $ * wire load
Cw_sp1 sp1 VSS 2f $ * wire load
Cw_sn1 sn1 VSS 2f $ * wire load
Cw_sp2 sp2 VSS 3f $ * wire load
Cw_sn2 sn2 VSS 3f $ * wire load
Cw_sp3 sp3 VSS 5f $ * wire load
Cw_sn3 sn3 VSS 5f $ * wire load
.ends vco
