* ------------------------------------------------------------------------------------------
* dbl_corrector.spice -- doubler corrector: VC from the plates, T-clocked hold
* ------------------------------------------------------------------------------------------
.subckt dbl_corrector EP EN T HOLD RST RUN VHALF VC VDD VSS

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

* ---- transfer window: wc is cleared while T is high and charges through 87 kOhm into 100 fF:
* ---- the window closes ~6 ns after T falls (4.5-7.5 ns over the passives, inside the 9 ns of
* ---- the shortest T-low half), so an overrun of a stopped crystal never reaches VC
XWK wc T VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ clears 100 fF at each T high
XWR VDD wc VSS sky130_fd_pr__res_high_po W=0.35 L=94 $ ~87 kOhm
XWC wc VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ ~100 fF
XWI1 wo wc VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 $ wo = window open (wc below the threshold); long L on the ramp
XWI2 wo wc VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 $ other half of the gate above
* ---- warm-up: ru charges through 145 kOhm into 1 pF while RUN is high and is cleared while it
* ---- is low, so the transfers resume ~100 ns (five pairs) after the integrator does: the
* ---- amplifier's lag on the ramp is back before VC takes fo again, and VC meanwhile holds
XRU1 runb RUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 $ runb = not RUN
XRU2 runb RUN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ other half of the gate above
XRU3 ru runb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 $ clears 1 pF while RUN is low
XRUR VDD ru VSS sky130_fd_pr__res_high_po W=0.35 L=156 $ ~145 kOhm
XRUC ru VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ ~1 pF
XRU4 rub ru VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 $ long L on the slow ramp
XRU5 rub ru VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 $ other half of the gate above
XRU6 ruk rub VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 $ ruk = warmed up
XRU7 ruk rub VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ other half of the gate above
Cw_runb runb VSS 2f $ * wire load
Cw_rub rub VSS 2f $ * wire load
Cw_ruk ruk VSS 2f $ * wire load
* xs = NAND(ruk, wo): no transfer outside the window or before the integrator has run five pairs
XXS1 xs ruk VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ NAND pfets
XXS2 xs wo VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ other half of the gate above
XXS3 xs ruk xsm VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ NAND nfets in series
XXS4 xsm wo VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ other half of the gate above
Cw_wc wc VSS 2f $ * wire load
Cw_wo wo VSS 2f $ * wire load
Cw_xs xs VSS 2f $ * wire load

* ---- transfer clock: ph = NOR(T, HOLD, xs) (switch on while T low, in the window, no hold), phb its inverse
XQ1 phx T VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1          $ NOR3 pfets in series, 3x
XQ2 phy HOLD phx VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1  $ second pfet of the NOR's series stack, same width
XQ7 ph xs phy VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1  $ third pfet of the series stack
XQ3 ph T VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1         $ T's load here: about one inverter (the toggle copies it on TB)
XQ4 ph HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
XQ8 ph xs VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
XQ5 phb ph VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1         $ phb = not ph
XQ6 phb ph VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1  $ other half of the gate above
Cw_phx phx VSS 1f $ * wire load
Cw_phy phy VSS 1f $ * wire load
Cw_ph ph VSS 3f $ * wire load
Cw_phb phb VSS 3f $ * wire load

* ---- transfer switch fo -> VC (CMOS, ~1 kOhm at 0.9 V) and its half-size dummy on VC (R1)
XSWN fo ph VC VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1  $ nfet half of the transfer switch: ~0.6 kOhm with the pfet half, so VC follows fo within the 6 ns window
XSWP fo phb VC VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1  $ other half of the gate above
XDUN VC phb VC VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1      $ dummy: source and drain on VC, gate in antiphase
XDUP VC ph VC VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1  $ other half of the gate above
* ---- reset: RST (INT_RST) closes a second switch fo -> VC, so that VC leaves the reset at fo
* ---- (VHALF and the offset, the plates cleared to vcm), from the 0 V a power-up leaves on the 10 pF
XRS1 rstb RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 $ rstb = not RST
XRS2 rstb RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ other half of the gate above
XRSN fo RST VC VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 $ twice the transfer switch: at the transfer's size VC still lagged fo by 10 mV at the end of INT_RST's 80 ns at ss_hot
XRSP fo rstb VC VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=1 $ other half of the gate above
Cw_rstb rstb VSS 2f $ * wire load
* ---- hold capacitor
XCHC VC VSS sky130_fd_pr__cap_mim_m3_1 W=71 L=71 $ 10 pF (R1: >= 10 pF)
Cw_vc VC VSS 10f $ * wire load
.ends dbl_corrector
