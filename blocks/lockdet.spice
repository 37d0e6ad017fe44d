* ------------------------------------------------------------------------------------------
* lockdet.spice -- phase-lock flag: clocked window comparator
* ------------------------------------------------------------------------------------------
* W and L in um (the kit sets scale=1u)
.subckt lockdet SP SN REF PHOK VDD VSS

* ---- bias: ~3 uA into an NMOS diode, mirrored 1:1 into the eight tails. R_b = 4 R_L of the
* ---- same poly, so the preamps' output common mode sits near (VDD + Vgs)/2 ~ 1.2 V
XRB VDD nb VSS sky130_fd_pr__res_xhigh_po W=0.35 L=68
XMB nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1

* ---- window reference: 136 units of one poly (xhigh_po W=1, 2.5 um a unit) across the
* ---- supply (u = VDD/136, 13.2 mV at 1.8 V); taps at 0.5 VDD +7.5 (t3), +6.5 (t4), -6.5 (t1),
* ---- -7.5 (t2) units, each pair centred on 0.5 VDD, SP/SN's own common mode
* PHOK is high for the held SP - SN within Vc +- Vw: Vc = -1 unit (-13 mV), Vw = 14 units
* (185 mV, 0.21 rad at the in-loop 0.9 V/rad), -198 to +172 mV at 1.8 V. The thresholds are
* the taps' differences, so the window scales with VDD (+-5 %) and with nothing else.
* Vc: the middle of the pump's balance point over the corners (the held SP - SN at which the
* pump's gm*(SP - SN) cancels its fixed switching charge, at VCTRL 0.9 V: -76 mV at fs_cold to
* +56 mV at sf_hot, -10 mV at tt; lockdet bench, balance_mv). Vw keeps 0.1 rad on each side
* of it at every corner and stays inside 0.3 rad (the preamps put the upper edge ~8 mV low).
* The pump's cascoded outputs hold its balance within ~50 mV over VCTRL 0.4-1.1 V (the first
* pump's moved 0.75 V over 0.4-1.4 V, and a window at +93 mV missed the lock at tt). When the
* pump changes, read balance_mv on the lockdet bench and move the taps by whole units.
XR1 VDD t3 VSS sky130_fd_pr__res_xhigh_po W=1 L=151.25
XR2 t3 t4 VSS sky130_fd_pr__res_xhigh_po W=1 L=2.5
XR3 t4 t1 VSS sky130_fd_pr__res_xhigh_po W=1 L=32.5
XR4 t1 t2 VSS sky130_fd_pr__res_xhigh_po W=1 L=2.5
XR5 t2 VSS VSS sky130_fd_pr__res_xhigh_po W=1 L=151.25

* ---- preamps, while REF is high (the detector holds SP/SN and PULSE runs): a signal pair on
* ---- SP/SN and a reference pair on the taps, the same degenerated low-Vt pairs (like the
* ---- pump's input), into shared loads: ob - oa = 2 (R_L/R_deg) *
* ---- ((SP - SN) - (r1 - r2)). Identical pairs at one common mode, so the threshold is the
* ---- taps' difference, not a gain or W ratio. R_deg = 200 kohm: linear to +-0.6 V with 3 uA
* ---- tails (+-0.4 V at ss_cold, where the tails give ~2 uA), beyond the lower edge's 0.2 V,
* ---- where both pairs of a comparator sit; R_L = R_deg/2 (gain 1), settling ~0.5 ns into
* ---- ~5 fF, well inside REF's high time.
* ---- The signal pairs' gates (W=1 L=0.3, ~2.5 fF raw, bootstrapped by their sources) are
* ---- the only load on SP/SN, two a side, equal on both.
* upper comparator: r1 = t4, r2 = t1, threshold Vc + Vw = +13 units (+172 mV)
XU1 uoa SP us1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.3 nf=1
XU2 uob SN us2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.3 nf=1
XURD us1 us2 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=34
XU3 uob t4 us3 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.3 nf=1
XU4 uoa t1 us4 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.3 nf=1
XURR us3 us4 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=34
XUT1 us1 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XUT2 us2 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XUT3 us3 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XUT4 us4 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XURA VDD uoa VSS sky130_fd_pr__res_xhigh_po W=0.35 L=17
XURB VDD uob VSS sky130_fd_pr__res_xhigh_po W=0.35 L=17
* lower comparator: r1 = t2, r2 = t3, threshold Vc - Vw = -15 units (-198 mV)
XL1 loa SP ls1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.3 nf=1
XL2 lob SN ls2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.3 nf=1
XLRD ls1 ls2 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=34
XL3 lob t2 ls3 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.3 nf=1
XL4 loa t3 ls4 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.3 nf=1
XLRR ls3 ls4 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=34
XLT1 ls1 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XLT2 ls2 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XLT3 ls3 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XLT4 ls4 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XLRA VDD loa VSS sky130_fd_pr__res_xhigh_po W=0.35 L=17
XLRB VDD lob VSS sky130_fd_pr__res_xhigh_po W=0.35 L=17

* ---- track-and-hold on the preamps' outputs: PMOS (outputs near 1.2 V), on while REF is
* ---- high, off one gate after REF falls; the detector's switches close three gates after it.
* ---- The held nodes are the latches' gates alone: kickback and injection are common mode
XHU1 uoa a uha VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1
XHU2 uob a uhb VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1
XHL1 loa a lha VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1
XHL2 lob a lhb VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1

* ---- latches: StrongARM, reset while clk is low; dp falls when the b input is the higher
* upper: udp stays high below the upper threshold
XUIT ut clk VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XUIP uxp uhb ut VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XUIN uxn uha ut VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XUCP udp udn uxp VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XUCN udn udp uxn VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XUPP udp udn VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XUPN udn udp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XUR1 udp clk VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1
XUR2 udn clk VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1
XUR3 uxp clk VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1
XUR4 uxn clk VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1
* lower: ldn stays high above the lower threshold
XLIT lt clk VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XLIP lxp lhb lt VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XLIN lxn lha lt VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XLCP ldp ldn lxp VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XLCN ldn ldp lxn VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XLPP ldp ldn VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XLPN ldn ldp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XLR1 ldp clk VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1
XLR2 ldn clk VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1
XLR3 lxp clk VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1
XLR4 lxn clk VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1

* ---- clocks: a = not REF (hold switches; REF's load ~3 fF), clk = a two gates later
* ---- (latches evaluate while high)
XI1n a REF VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
XI1p a REF VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1
XI2n b a VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
XI2p b a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1
XI3n clk b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XI3p clk b VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1

* ---- verdict: each latch output drives one equal inverter (equal loads, no bias in the
* ---- decision). A latch has decided once one of its outputs has fallen; dck rises when both
* ---- have (a NOR and a buffer after the verdict settles, the same kit gates on both paths),
* ---- or at the latest ~1 ns after clk (two delay gates: longer than a latch takes on a few
* ---- mV at ss_cold), so a latch slow to decide near a threshold cannot hold PHOK's change
* ---- past 6 ns. inside = udn fell (below the upper edge) and ldp fell (above the lower
* ---- edge): an undecided latch reads outside. PHOK changes 3-5 ns after REF's rising edge,
* ---- once a cycle
Xbu1 udp VSS VSS VDD VDD udpb sky130_fd_sc_hd__inv_1
Xbu2 udn VSS VSS VDD VDD udnb sky130_fd_sc_hd__inv_1
Xbl1 ldp VSS VSS VDD VDD ldpb sky130_fd_sc_hd__inv_1
Xbl2 ldn VSS VSS VDD VDD ldnb sky130_fd_sc_hd__inv_1
Xand udnb ldpb VSS VSS VDD VDD inside sky130_fd_sc_hd__and2_1
Xndu udpb udnb VSS VSS VDD VDD ndu sky130_fd_sc_hd__nor2_1
Xndl ldpb ldnb VSS VSS VDD VDD ndl sky130_fd_sc_hd__nor2_1
Xdn ndu ndl VSS VSS VDD VDD dk0 sky130_fd_sc_hd__nor2_1
Xdto1 clk VSS VSS VDD VDD cto1 sky130_fd_sc_hd__dlygate4sd3_1
Xdto2 cto1 VSS VSS VDD VDD cto sky130_fd_sc_hd__dlygate4sd3_1
Xdor dk0 cto VSS VSS VDD VDD dk1 sky130_fd_sc_hd__or2_1
Xdly dk1 VSS VSS VDD VDD dck sky130_fd_sc_hd__buf_1
Xff dck inside VSS VSS VDD VDD PHOK sky130_fd_sc_hd__dfxtp_1
Cw_a a VSS 2f $ * wire load
Cw_clk clk VSS 4f $ * wire load
Cw_phok PHOK VSS 5f $ * wire load
.ends lockdet
