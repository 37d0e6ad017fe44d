* ------------------------------------------------------------------------------------------
* div32.spice -- divide-by-32 from the tank: self-biased converter, five TSPC stages
* ------------------------------------------------------------------------------------------
.subckt div32 VCOP VCON CKDIV VDD VSS

* ---- input converter: one self-biased inverter a side, AC-coupled to the tank, then a tapered
* pair of inverters to stage 1's clock. Self-bias holds each gate at its own inverter's threshold,
* so a's duty stays near 50 % at every corner: at the tank's common mode the weak PMOS at ss,
* -40 C cut ck1's duty to 26 % (docs/failures/div32-ss-cold.md). The VCON side is a dummy of the
* same converter, so the tank sees a balanced load.
XCC1 VCOP g_a sky130_fd_pr__cap_mim_m3_1 W=5 L=5                 $ 50 fF, ~8x g_a's own: 0.45 V of 0.5 reach g_a
XRF1 a g_a VSS sky130_fd_pr__res_xhigh_po_0p35 L=17              $ ~125 kOhm: sets g_a's mean, barely loads its swing
XMI1P a g_a VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1      $ 2:1; ~5.8 fF on the tank through XCC1
XMI1N a g_a VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1    $ a within 0.2 V of the rails at 4 GHz, ss_cold
XCC2 VCON g_b sky130_fd_pr__cap_mim_m3_1 W=5 L=5                 $ copy of XCC1: equal load on VCON
XRF2 b g_b VSS sky130_fd_pr__res_xhigh_po_0p35 L=17              $ copy of XRF1
XMI2P b g_b VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1     $ copy of MI1P
XMI2N b g_b VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1   $ copy of MI1N
XMB0P a2 a VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1       $ taper x0.67 of the input stage: light load on a
XMB0N a2 a VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1       $ 2:1 for equal edges
XMBDP bd b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1       $ dummy of MB0 on b: equal Miller load on both sides
XMBDN bd b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1       $ dummy of MB0
XMB1P ck1 a2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1     $ stage 1's four clock gates (~17 fF): 5.5 GHz at ss_hot
XMB1N ck1 a2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1     $ 2:1 for equal edges
Cw_cp VCOP VSS 1f $ * wire load: XCC1's lower plate over the substrate, on the tank side
Cw_cn VCON VSS 1f $ * wire load: XCC2's lower plate
Cw_g_a g_a VSS 1f $ * wire load
Cw_g_b g_b VSS 1f $ * wire load
Cw_a a VSS 2f $ * wire load
Cw_b b VSS 2f $ * wire load
Cw_a2 a2 VSS 2f $ * wire load
Cw_bd bd VSS 2f $ * wire load
Cw_ck1 ck1 VSS 5f $ * wire load

* ---- stage 1: clock ck1 up to 3.6 GHz at ss_hot, output q1 (1.6-1.8 GHz)
* Each stage is a TSPC divide-by-2 (Yuan-Svensson 9T flip-flop, D = its own Q). CK low: n1 = not Q
* (MP1, MP2, MN1), n2 precharged high (MP3), Q held. CK rise: n2 = not n1 = Q (MN2, MN3), Q = not
* n2 = not Q (MP4 or MN4, MN5): Q toggles. Never gated, no reset: every stage toggles from
* power-up, so the divider needs no start.
XM1P1 s1x q1 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1     $ series PMOS pair sets n1 in half a period: wide
XM1P2 s1n1 ck1 s1x VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1   $ same width as MP1
XM1N1 s1n1 q1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1    $ pulls n1 low while CK high: need not be fast
XM1P3 s1n2 ck1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 $ precharge of n2 in half a period
XM1N2 s1n2 s1n1 s1y VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1  $ evaluate stack, the critical path: wide
XM1N3 s1y ck1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1    $ evaluate stack, same width
XM1P4 q1 s1n2 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1    $ raises q1 into stage 2's clock and own D
XM1N4 q1 ck1 s1z VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1     $ lowers q1, series pair
XM1N5 s1z s1n2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1   $ series pair, same width
Cw_s1n1 s1n1 VSS 1f $ * wire load
Cw_s1n2 s1n2 VSS 1f $ * wire load
Cw_q1 q1 VSS 2f $ * wire load

* ---- stage 2: clock q1 (<= 1.8 GHz), output q2; two thirds of stage 1
XM2P1 s2x q2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1     $ half the clock rate of stage 1: smaller
XM2P2 s2n1 q1 s2x VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1    $ same width as MP1
XM2N1 s2n1 q2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 nf=1  $ not timing-critical
XM2P3 s2n2 q1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1    $ precharge
XM2N2 s2n2 s2n1 s2y VSS sky130_fd_pr__nfet_01v8 W=1.4 L=0.15 nf=1 $ evaluate stack
XM2N3 s2y q1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=0.15 nf=1   $ evaluate stack
XM2P4 q2 s2n2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1    $ output rise
XM2N4 q2 q1 s2z VSS sky130_fd_pr__nfet_01v8 W=1.4 L=0.15 nf=1    $ output fall, series pair
XM2N5 s2z s2n2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=0.15 nf=1 $ series pair
Cw_s2n1 s2n1 VSS 1f $ * wire load
Cw_s2n2 s2n2 VSS 1f $ * wire load
Cw_q2 q2 VSS 2f $ * wire load

* ---- stages 3-5: clocks <= 900 MHz, minimum-size TSPC (the same cell three times)
XM3P1 s3x q3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1     $ <= 900 MHz: near-minimum devices suffice
XM3P2 s3n1 q2 s3x VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1    $ as MP1
XM3N1 s3n1 q3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ minimum
XM3P3 s3n2 q2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 $ precharge
XM3N2 s3n2 s3n1 s3y VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 $ evaluate stack
XM3N3 s3y q2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1  $ evaluate stack
XM3P4 q3 s3n2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1    $ output rise
XM3N4 q3 q2 s3z VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1   $ output fall, series pair
XM3N5 s3z s3n2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 $ series pair
Cw_s3n1 s3n1 VSS 1f $ * wire load
Cw_s3n2 s3n2 VSS 1f $ * wire load
Cw_q3 q3 VSS 2f $ * wire load

XM4P1 s4x q4 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1     $ as stage 3
XM4P2 s4n1 q3 s4x VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1    $ as stage 3
XM4N1 s4n1 q4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ as stage 3
XM4P3 s4n2 q3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 $ as stage 3
XM4N2 s4n2 s4n1 s4y VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 $ as stage 3
XM4N3 s4y q3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1  $ as stage 3
XM4P4 q4 s4n2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1    $ as stage 3
XM4N4 q4 q3 s4z VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1   $ as stage 3
XM4N5 s4z s4n2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 $ as stage 3
Cw_s4n1 s4n1 VSS 1f $ * wire load
Cw_s4n2 s4n2 VSS 1f $ * wire load
Cw_q4 q4 VSS 2f $ * wire load

XM5P1 s5x q5 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1     $ as stage 3
XM5P2 s5n1 q4 s5x VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1    $ as stage 3
XM5N1 s5n1 q5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ as stage 3
XM5P3 s5n2 q4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 $ as stage 3
XM5N2 s5n2 s5n1 s5y VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 $ as stage 3
XM5N3 s5y q4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1  $ as stage 3
XM5P4 q5 s5n2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1    $ as stage 3
XM5N4 q5 q4 s5z VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1   $ as stage 3
XM5N5 s5z s5n2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 $ as stage 3
Cw_s5n1 s5n1 VSS 1f $ * wire load
Cw_s5n2 s5n2 VSS 1f $ * wire load
Cw_q5 q5 VSS 2f $ * wire load

* ---- output buffer: q5 (dynamic while held) isolated from the route; CKDIV drives
* the pfd, the logic and the 100 MHz route (~50 fF) with ~100 ps edges.
XMO1P o1 q5 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1      $ light load on q5
XMO1N o1 q5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1    $ light load on q5
XMO2P CKDIV o1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1   $ drives ~50 fF: ~60 ps edges at tt
XMO2N CKDIV o1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1   $ 2:1 for equal edges
Cw_o1 o1 VSS 1f $ * wire load
.ends div32
