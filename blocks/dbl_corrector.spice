* ------------------------------------------------------------------------------------------
* dbl_corrector.spice -- doubler corrector: VC from the plates, T-clocked hold
* ------------------------------------------------------------------------------------------
.subckt dbl_corrector EP EN T HOLD VHALF VC VDD VSS

* ---- bias: (VDD - Vgs)/47 kOhm ~ 20 uA into a diode; tails 20 uA each, second stage 120 uA
XRB VDD nb VSS sky130_fd_pr__res_high_po W=0.35 L=50 $ ~47 kOhm
XMB0 nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1            $ 20 uA diode; wide: the tails keep a low Vdsat
XMBA ta nb VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1            $ 20 uA tail, pair A
XMBB tbx nb VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1           $ 20 uA tail, pair B: equal tails keep k linear (with 10 uA, pair B ran out first: k 2.1 -> 5.5)
XMBF fo nb VSS VSS sky130_fd_pr__nfet_01v8 W=48 L=1 nf=4           $ 120 uA sink of the second stage
Cw_nb nb VSS 2f $ * wire load

* ---- first stage: ya (mirror output) collects EP's and VHALF's devices, xa (diode side) EN's and fo's
XA1 ya EP ta VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1          $ pair A; gates only on EP/EN
XA2 xa EN ta VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1          $ twin
XB1 ya VHALF tbx VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1      $ pair B, twin of pair A: k = 1, linear (0.99-1.04 over +-0.1 V); sets the DCC loop near 0.4 MHz (R22)
XB2 xa fo tbx VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1         $ feedback: fo - VHALF = EP - EN
XP1 xa xa VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=1         $ mirror diode, 20 uA
XP2 ya xa VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=1         $ mirror output: ya is the high-gain node
Cw_xa xa VSS 2f $ * wire load
Cw_ya ya VSS 2f $ * wire load
Cw_ta ta VSS 2f $ * wire load
Cw_tbx tbx VSS 2f $ * wire load
* ---- second stage: pfet from VDD, 120 uA sink; Miller capacitor from fo to ya: ~10 MHz unity gain
* ---- with the 10 pF hold capacitor on fo (its pole, gm2/10 pF ~ 19 MHz, sits above)
XF1 fo ya VDD VDD sky130_fd_pr__pfet_01v8_lvt W=48 L=0.5 nf=6      $ gm ~1.2 mS at 120 uA
XCC ya fo sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF Miller capacitor
Cw_fo fo VSS 5f $ * wire load

* ---- transfer clock: ph = NOR(T, HOLD) (switch on while T low and no hold), phb its inverse
XQ1 phx T VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1          $ NOR pfets in series, 2x
XQ2 ph HOLD phx VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1  $ second pfet of the NOR's series pair, same width
XQ3 ph T VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1         $ T's load here: about one inverter (the toggle copies it on TB)
XQ4 ph HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
XQ5 phb ph VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1         $ phb = not ph
XQ6 phb ph VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1  $ other half of the gate above
Cw_phx phx VSS 1f $ * wire load
Cw_ph ph VSS 3f $ * wire load
Cw_phb phb VSS 3f $ * wire load

* ---- transfer switch fo -> VC (CMOS, ~1 kOhm at 0.9 V) and its half-size dummy on VC (R1)
XSWN fo ph VC VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1  $ nfet half of the transfer switch: ~1 kOhm with the pfet half
XSWP fo phb VC VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1  $ other half of the gate above
XDUN VC phb VC VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1      $ dummy: source and drain on VC, gate in antiphase
XDUP VC ph VC VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 nf=1  $ other half of the gate above
* ---- hold capacitor
XCHC VC VSS sky130_fd_pr__cap_mim_m3_1 W=71 L=71 $ 10 pF (R1: >= 10 pF)
Cw_vc VC VSS 10f $ * wire load
.ends dbl_corrector
