* sspd: differential sub-sampling detector of the oscillator (VCOP/VCON) at 100 MHz.
* Tracks while REF is low, holds from REF's rising edge (the corrected edge, R8) on SP/SN.
* A dummy sampler, clocked in antiphase, takes over the tank load whenever the main one
* holds, so the tank sees the same capacitance in track and hold (100 MHz spur budget).
* PULSE, the pump's 1 ns window, starts about 0.5 ns after REF rises (the held value and
* the pump's mirrors have settled) and is timed from the rising edge alone; its width is an
* RC of the same poly as the bias generator's R, so the pump's gm*tau tracks the MIM only.
* EN low (SS_EN) holds PULSE low; the sampler keeps running so the tank load never changes.
* Near lock the held SP - SN rises 1.2-1.4 V per radian of oscillator lag, more than the
* tank's 1.0 V amplitude: an NMOS switch opens when its gate falls to its input plus Vt, so
* the higher side opens earlier and holds more (sspd bench, kpd_v_per_rad).
* Device lines: W and L in um (the kit sets scale=1u); ad/as/pd/ps give the diffusion
* capacitance (0.29 um drain extension) where a node's load or leakage matters.
.subckt sspd VCOP VCON REF EN SP SN PULSE VDD VSS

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
Cw_a a VSS 2f $ * wire load
Cw_b b VSS 2f $ * wire load
Cw_c c VSS 2f $ * wire load
Cw_ckn ckn VSS 6f $ * wire load
Cw_ckp ckp VSS 6f $ * wire load

* ---- main sampler: CMOS switch (input 0.4-1.4 V), on while REF is low. Low-Vt devices:
* at the 0.9 V crossing a standard NMOS (with body effect) and PMOS (|Vt| ~0.9 V) barely
* conduct. NMOS 4/0.15 and PMOS 4/0.35: tracking gain 0.92 at -26 deg at 3.2 GHz on the
* crossing (0.98 at 0.4 V, 0.78 at 1.4 V), for ~41 fF of tank load a side with the dummy
XSPn VCOP ckn SP VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSPp VCOP ckp SP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNn VCON ckn SN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNp VCON ckp SN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* hold capacitors, 10 fF (with switch and pump gate ~15 fF): kT/C ~0.55 mV a side, under
* 15 fs of output jitter through the loop; larger would cut the tracking gain at the crossing
XCHP SP VSS sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
XCHN SN VSS sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
Cw_sp SP VSS 3f $ * wire load
Cw_sn SN VSS 3f $ * wire load

* ---- dummy sampler: the same switches, on while REF is high, with the same hold capacitor
* ---- and a replica of the pump's input stage, so the tank's load is the same in track and
* ---- hold at every level of the swing, and the clock feedthrough of the two cancels
XDPn VCOP ckp DP VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDPp VCOP ckn DP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDNn VCON ckp DN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDNp VCON ckn DN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCDP DP VSS sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
XCDN DN VSS sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
Cw_dp DP VSS 3f $ * wire load
Cw_dn DN VSS 3f $ * wire load
* replica of the sscp's input pair (its XM1/XM2, 58 kohm degeneration and 10 uA tails):
* the same gate capacitance and the same source bootstrap over the whole swing. Drains on
* VDD: PMOS diode loads like the sscp's over-corrected (1.22 fF at ss_hot against 0.46)
XRP VDD DP r1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.3 nf=1
XRN VDD DN r2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.3 nf=1
XRD r1 r2 VSS sky130_fd_pr__res_high_po W=0.5 L=88
* tails as the sscp's (W=4 L=1, 10 uA), from a ~10 uA reference: ~100 kohm xhigh-po poly
* from VDD into an NMOS diode (the sspd has no IB; the replica needs no precision)
XRB VDD rb VSS sky130_fd_pr__res_xhigh_po W=0.35 L=17
XRBD rb rb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XRT1 r1 rb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XRT2 r2 rb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1

* ---- pulse start: REF (node b) delayed by an RC (4.5 kohm poly, 30 fF MIM): PULSE rises
* ---- ~0.5 ns after REF, ~0.3 ns after the hold begins (pump mirrors settled), and ends
* ---- early enough in REF's high time at ss_hot (2.1 ns after REF)
* RC driver: ~1 kohm, small beside the poly R
XI5n e b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XI5p e b VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1
* 4.5 kohm: 0.35 um wide high-po poly (~1 kohm/um plus heads)
XR1 e f VSS sky130_fd_pr__res_high_po W=0.35 L=3.5
* 30 fF MIM: large beside the threshold inverter's gate (~2 fF), so the RC sets the delay
XC1 f VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
* threshold inverter on the slow ramp: small, its crowbar current lasts ~0.3 ns
XI6n g f VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
XI6p g f VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1
* restoring inverter, minimum size
XI7n h g VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
XI7p h g VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1
* d1 = REF delayed: drives the NAND and the width RC's driver
XI8n d1 h VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XI8p d1 h VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1
Cw_e e VSS 1f $ * wire load
Cw_f f VSS 1f $ * wire load
Cw_g g VSS 1f $ * wire load
Cw_h h VSS 1f $ * wire load
Cw_d1 d1 VSS 2f $ * wire load

* ---- pulse width: d1 delayed by an RC (30 kohm poly, 32 fF MIM, RC ~0.97 ns) to the
* ---- threshold inverter, plus three gate delays: PULSE ~1.0 ns wide; d2b = not(delayed d1)
* RC driver: ~1 kohm, small beside the poly R
XI9n k d1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XI9p k d1 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1
* 30 kohm: 0.35 um wide high-po poly (its ~1 kohm driver adds 3 %)
XR2 k m VSS sky130_fd_pr__res_high_po W=0.35 L=29.4
* 32 fF MIM (see XC1); threshold inverter small (crowbar ~0.5 ns), PMOS 3x for a mid-rail threshold
XC2 m VSS sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85
XI10n n m VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
XI10p n m VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1
* d2b drives one NAND input
XI11n d2b n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XI11p d2b n VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1
Cw_k k VSS 1f $ * wire load
Cw_m m VSS 1f $ * wire load
Cw_n n VSS 1f $ * wire load
Cw_d2b d2b VSS 2f $ * wire load

* ---- PULSE = d1 & d2b & EN: NAND3 then an inverter that drives the pump's logic (~10 fF)
* series NMOS 3x wide so the NAND's fall matches an inverter's
XN1 pb d1 x1 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1
XN2 x1 d2b x2 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1
XN3 x2 EN VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1
* parallel PMOS: each alone lifts pb in ~100 ps, early enough (PULSE's end is set by the fall)
XP1 pb d1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XP2 pb d2b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XP3 pb EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
* output inverter: drives the sscp's NAND (~3 fF) and the route
XI12n PULSE pb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XI12p PULSE pb VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1
Cw_pb pb VSS 2f $ * wire load
.ends sspd
