* dbl_corrector: the adder VC = VHALF + k*(EP - EN), k = 2, with a T-clocked transfer into a
* 10 pF hold capacitor (R1: >= 10 pF, half-size dummy on the switch).
* A differential-difference amplifier (pair A on EP/EN, pair B on VHALF and on its own output
* fo, one mirror load, a pfet second stage) forces fo - VHALF = 2 (EP - EN): pair A has twice
* pair B's gm, so the plates need only half the swing for the crystal's +-78 mV (at 45-55 %
* duty) and keep their cascodes saturated at the hot corners. A switch passes fo to
* VC while T is low and HOLD is low: the n half-period ramps EP - EN down and ends at T's rising
* edge, so VC at the rising crossing (switch closed) and at the falling crossing (held since the
* rising edge) is the same value. HOLD high opens the switch at once; the amplifier keeps its
* own loop closed (fo is its feedback), so VC holds on the 10 pF.
* Why not the thesis' switched-capacitor adder (Fig. 3.14): its flying capacitor meets EP/EN
* once a period and pumps its strays' charge into them; on the integrator's plates 20 aC a
* period is 1 ps of error, and behind source followers (to absorb that charge) the flying
* capacitor settled too slowly: the correction loop took > 4 us to settle. Here EP/EN and VC
* see only gates and the one switch, whose charge returns within each period.
* Bias: 20 uA from a poly resistor into an nfet diode (the block has no IB pin).
.subckt dbl_corrector EP EN T HOLD VHALF VC VDD VSS

* ---- bias: (VDD - Vgs)/47 kOhm ~ 20 uA, mirrored to the tails (20 uA pair A, 10 uA pair B) and the second stage (120 uA)
XRB VDD nb VSS sky130_fd_pr__res_high_po W=0.35 L=50 $ ~47 kOhm
XMB0 nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1            $ 20 uA diode; wide: the tails keep a low Vdsat
XMBA ta nb VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1            $ 20 uA tail, pair A
XMBB tbx nb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1           $ 10 uA tail, pair B
XMBF fo nb VSS VSS sky130_fd_pr__nfet_01v8 W=48 L=1 nf=4           $ 120 uA sink of the second stage
Cw_nb nb VSS 2f $ * wire load

* ---- first stage: ya (mirror output) collects EP's and VHALF's devices, xa (diode side) EN's and fo's
XA1 ya EP ta VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1          $ pair A: 2x pair B's width and current: gm x2 (k = 2); gates only on EP/EN
XA2 xa EN ta VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1          $ twin
XB1 ya VHALF tbx VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1      $ pair B: same current density as pair A; linear over +-0.25 V, tail at ~0.3 V
XB2 xa fo tbx VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1         $ feedback: fo - VHALF = 2 (EP - EN)
XP1 xa xa VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=1         $ mirror diode, 15 uA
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
