* ------------------------------------------------------------------------------------------
* sspd_cp.spice -- sub-sampling detector and pulsed pump, the drawn cell
* ------------------------------------------------------------------------------------------
* leaf of layout/sspd_cp.py and its LVS: no wire loads, the extraction gives them
* SP, SN, PULSE: ports for lockdet and the benches' probes; W and L in um (the kit sets scale=1u)
.subckt sspd_cp VCOP VCON REF EN G1 G0 IB VCTRL SP SN PULSE VDD VSS

* ========================================= detector ========================================

* ---- sampling clocks: ckn = REF inverted three times (NMOS switch gates),
* ---- ckp = REF inverted twice through a TG that matches one inverter (PMOS switch gates)
* input inverter: the doubler's load on REF (about 5 fF)
XI1n a REF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XI1p a REF VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1
* second inverter of the ckn branch: fans out to I3 and the pulse chain
XI2n b a VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XI2p b a VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1
* always-on TG in the ckp branch: its delay stands for I2's, so ckn and ckp switch together
XTGn a VDD c VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XTGp a VSS c VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1
* clock drivers: each drives 2 NMOS 4/0.15 and 2 PMOS 4/0.35 switch gates, ~50 fF;
* PMOS 3x the NMOS (sky130's pfet gives a third of the nfet's current)
XI3n ckn b VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
XI3p ckn b VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=1
XI4n ckp c VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
XI4p ckp c VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=1

* ---- main sampler: CMOS switch (input 0.4-1.4 V), tracks while REF is low, holds on SP/SN
* ---- from REF's rising edge (the corrected edge, R8)
* low Vt: at the 0.9 V crossing a standard NMOS (with body effect) and PMOS (|Vt| ~0.9 V)
* barely conduct. NMOS 4/0.15 and PMOS 4/0.35: tracking gain 0.92 at -26 deg at 3.2 GHz on the
* crossing (0.98 at 0.4 V, 0.78 at 1.4 V), for ~41 fF of tank load a side with the dummy.
* Near lock the held SP - SN rises 1.2-1.4 V per radian of oscillator lag: an NMOS switch opens
* when its gate falls to its input plus Vt, so the higher side opens earlier and holds more.
* ad/as/pd/ps where a node's load or leakage matters (0.29 um drain extension)
XSPn VCOP ckn SP VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSPp VCOP ckp SP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNn VCON ckn SN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNp VCON ckp SN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* hold capacitors, 10 fF (with switch and pump gate ~15 fF): kT/C ~0.55 mV a side, under
* 15 fs of output jitter through the loop; larger would cut the tracking gain at the crossing
XCHP SP VSS sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
XCHN SN VSS sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1

* ---- dummy sampler (antiphase): the same switches, on while REF is high, with the same hold
* ---- capacitor and a replica of the pump's input stage, so the tank's load is the same in
* ---- track and hold at every level of the swing (100 MHz spur budget), and the clock
* ---- feedthrough of the two cancels
XDPn VCOP ckp DP VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDPp VCOP ckn DP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDNn VCON ckp DN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDNp VCON ckn DN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCDP DP VSS sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
XCDN DN VSS sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
* replica of the pump's input pair (its XM1/XM2, ~42 kohm degeneration and 20 uA tails):
* the same gate capacitance and the same source bootstrap over the whole swing. Drains on
* VDD: PMOS diode loads like the pump's over-corrected (1.22 fF at ss_hot against 0.46)
XRP VDD DP r1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.3 nf=1
XRN VDD DN r2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.3 nf=1
* drawn as two 32 um segments folded side by side (both ends by the pair)
XRRD1 r1 rm VSS sky130_fd_pr__res_high_po W=0.5 L=32
XRRD2 rm r2 VSS sky130_fd_pr__res_high_po W=0.5 L=32
* tails as the pump's (W=8 L=1, 20 uA), mirrored 2:1 from a ~10 uA reference: ~125 kohm
* xhigh-po poly from VDD into an NMOS diode (the detector has no IB; the replica needs no
* precision); 0.35 um poly resistors take the kit's fixed-width models, as the extraction does
XRB VDD rb VSS sky130_fd_pr__res_xhigh_po_0p35 L=17
XRBD rb rb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XRT1 r1 rb VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1
XRT2 r2 rb VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1

* ---- pulse start: REF (node b) delayed by an RC (4.5 kohm poly, 30 fF MIM): PULSE, the pump's
* ---- 1 ns window, rises ~0.5 ns after REF, ~0.3 ns after the hold begins (pump mirrors
* ---- settled), and ends early enough in REF's high time at ss_hot (2.1 ns after REF). Timed
* ---- from that edge alone; the RCs are the bias generator's poly, so gm*tau tracks the MIM
* RC driver: ~1 kohm, small beside the poly R
XI5n e b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XI5p e b VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1
* 4.5 kohm: 0.35 um wide high-po poly (~1 kohm/um plus heads)
XR1 e f VSS sky130_fd_pr__res_high_po_0p35 L=3.5
* 30 fF MIM: large beside the threshold inverter's gate (~2 fF), so the RC sets the delay
XC1 f VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
* threshold inverter on the slow ramp: small, its crowbar current lasts ~0.3 ns
XI6n g f VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
XI6p g f VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1
* restoring inverter, minimum size
XI7n h g VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
XI7p h g VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1
* rd1 = REF delayed: drives the NAND and the width RC's driver
XI8n rd1 h VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XI8p rd1 h VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1

* ---- pulse width: rd1 delayed by an RC (30 kohm poly, 32 fF MIM, RC ~0.97 ns) to the
* ---- threshold inverter, plus three gate delays: PULSE ~1.0 ns wide; d2b = not(delayed rd1)
* RC driver: ~1 kohm, small beside the poly R
XI9n k rd1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XI9p k rd1 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1
* 30 kohm: 0.35 um wide high-po poly (its ~1 kohm driver adds 3 %)
XR2 k m VSS sky130_fd_pr__res_high_po_0p35 L=29.4
* 32 fF MIM (see XC1); threshold inverter small (crowbar ~0.5 ns), PMOS 3x for a mid-rail threshold
XC2 m VSS sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85
XI10n n m VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
XI10p n m VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1
* d2b drives one NAND input
XI11n d2b n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XI11p d2b n VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1

* ---- PULSE = rd1 & d2b & EN: NAND3 then an inverter that drives the pump's logic (~10 fF).
* ---- EN low (SS_EN) holds PULSE low and leaves VCTRL only the switches' leakage; the
* ---- samplers run on
* series NMOS 3x wide so the NAND's fall matches an inverter's
XN1 pb rd1 x1 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1
XN2 x1 d2b x2 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1
XN3 x2 EN VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1
* parallel PMOS: each alone lifts pb in ~100 ps, early enough (PULSE's end is set by the fall)
XP1 pb rd1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XP2 pb d2b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XP3 pb EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
* output inverter: drives the pump's NAND (~3 fF) and the route
XI12n PULSE pb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XI12p PULSE pb VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1

* =========================================== pump ===========================================

* ---- bias: IB diode and its mirrors (L=1 for output resistance and matching)
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1
* tails of the split-tail pair, 20 uA each (1:1 with XMB0); wide for ~0.1 V of saturation
* voltage. The pair's sources follow the tracked swing's peaks and must fall back on the tails
* before PULSE: at 10 uA on the drawn ~15 fF they did not at fs_cold (tails in triode through
* PULSE, K_d 0.73 uA/rad extracted)
XMT1 s1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1
XMT2 s2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1

* ---- transconductor: gm = 1/(1/gm1 + Rdeg/2), mostly set by Rdeg; linear for |SP - SN|
* ---- up to ~0.8 V (the 40 uA of the tails over ~48 uS). Low-Vt pair in weak inversion so
* ---- the sources sit ~0.25 V above VSS at the tank's 0.9 V common mode. K_d 3.97 uA/rad
* ---- at G1G0 = 01, tt, extracted (3.35-4.21 over the corners), as the loop sees it (R21,
* ---- bench kd)
XM1 d1 SP s1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.3 nf=1
XM2 d2 SN s2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.3 nf=1
* degeneration: 0.5 um wide high-po poly, ~42 kohm: sets K_d at G = 01 (bench kd, extracted)
* drawn as two 32 um segments folded side by side, both ends by the pair (the second
* segment's heads add ~0.7 kohm)
XRD1 s1 sm VSS sky130_fd_pr__res_high_po W=0.5 L=32
XRD2 sm s2 VSS sky130_fd_pr__res_high_po W=0.5 L=32
* PMOS diode loads: 4 output units (0.5/0.35 each, m=4), so a 4-unit leg carries the pair's
* current. 6 units (legs at 2/3, degeneration 2 x 21 um) gave K_d 2.71 uA/rad at fs_cold
* against 3.68 at tt, extracted: the cold corners want the legs' current, not gm. Short and
* narrow: these mirrors settle between the hold and PULSE (~0.35 ns) from the disturbance of
* tracking; with 4/0.5 the pulse's charge per volt moved -15 %/+12 % for IB -/+25 %, with 3
* of these units and 10 uA tails -9 %/+7 %
XMP1 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 m=4
XMP2 d2 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 m=4

* ---- source legs: mirror of XMP1 in units of 0.5/0.35 (a quarter of XMP1): 3 units always,
* ---- 1 unit by G0, 2 units by G1 (m copies of one unit, so the steps are the units' ratio):
* ---- K_d x0.78/1/1.24/1.45 by G at tt
XMS3 xs d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 m=3
XMS1 xs0 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 m=1
XMS2 xs1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 m=2
* leg switches, on when the G bit is 1 (gates from the inverted bits); static, so small
XGS0 xs0 g0b xs VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
XGS1 xs1 g1b xs VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1

* ---- sink legs: 3/4 of XMP2's current through XMP4 (3 units against its 4) into the NMOS
* ---- diode XMN5 (3 units of 0.42/0.3, the kit's narrowest), mirrored 3 + 1 + 2 units like
* ---- the source legs
XMP4 d4 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 m=3
XMN5 d4 d4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 m=3
XMK3 xn d4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 m=3
XMK1 xn0 d4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 m=1
XMK2 xn1 d4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 m=2
* leg switches, on when the G bit is 1; low Vt to pass up to ~1 V with the gate at VDD
XGN0 xn0 G0 xn VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1
XGN1 xn1 G1 xn VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1

* ---- steering: during PULSE&EN the legs go to VCTRL, otherwise each into a diode (the
* ---- source legs into an NMOS diode at ~0.6 V, the sink legs from a PMOS diode at ~VDD-0.6 V).
* ---- Each switch feeds a cascode (gate on vcp or vcn), on both sides, so xs and xn stay
* ---- at one level in and out of PULSE and the legs' Vds is set by the bias, not by VCTRL.
* ---- With the switch straight onto VCTRL (the first cut) the legs' nodes jumped between
* ---- the dump level and VCTRL at PULSE's edges, and the legs' short-channel currents
* ---- followed VCTRL: 24 fC a cycle per volt of VCTRL, 0.76 V of balance over 0.4-1.4 V.
* ---- Now the balance point stays within ~50 mV over VCTRL 0.4-1.1 V at every corner.
XW1 xs pcb ysa VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1
XW2 xs pc ysb VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1
XW3 xn pc yna VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1
XW4 xn pcb ynb VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1
* cascodes: wide, so ~0.1 V of saturation voltage and a Vgs that moves little with G (at
* 8/0.5 the G = 11 step was x1.36). At VDD 1.71 V and 105 C the PMOS one saturates up to
* VCTRL ~1.15 V; above it the balance rises (+0.17 V at 1.4 V at ss_hot)
XCA ysa vcp VCTRL VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB ysb vcp dsrc VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=1
XCC yna vcn VCTRL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCD ynb vcn dsnk VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1
* dump diodes: carry up to 30 uA (the legs' current), L=0.5 for a steady voltage
XDS dsrc dsrc VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
XDK dsnk dsnk VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1

* ---- cascode bias: 2.5 uA from IB into a long PMOS diode (vcp ~VDD - 1.0 V: xs ~0.4 V
* ---- below VDD, the source legs' Vdsat plus margin) and, mirrored, into a long NMOS diode
* ---- (vcn ~0.9 V: xn ~0.28 V, the sink legs' and their G switches' drop). MIM on each
* ---- holds it against the switched nodes' kicks through the cascodes' gates
XNB1 vcp IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XPB1 vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 nf=1
XPB2 vcn vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 nf=1
XNB2 vcn vcn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 nf=1
XCP vcp VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCN vcn VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* ---- logic: pcb = not(PULSE & EN), pc = its inverse; inverted G bits. Minimum-size gates
* ---- (each drives ~5 fF of switch gates); PMOS 1.5x the NMOS width for even edges
XL1n pcb PULSE xl VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XL2n xl EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XL1p pcb PULSE VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1
XL2p pcb EN VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1
XL3n pc pcb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
XL3p pc pcb VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1
XG0n g0b G0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
XG0p g0b G0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1
XG1n g1b G1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
XG1p g1b G1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1
.ends sspd_cp
