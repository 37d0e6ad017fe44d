* ------------------------------------------------------------------------------------------
* dzcp.spice -- dead-zone pump of the frequency-locked helper, with INDZ
* ------------------------------------------------------------------------------------------
.subckt dzcp UP DN EN IB INDZ VCTRL VDD VSS

* ---- exclusive pulses
Xux DN UP VSS VSS VDD VDD upx sky130_fd_sc_hd__and2b_1 $ UPX = UP & !DN, width = offset when REF leads
Xdx UP DN VSS VSS VDD VDD dnx sky130_fd_sc_hd__and2b_1 $ DNX = DN & !UP, same cell: equal delays
Cw_upx upx VSS 3f $ * wire load
Cw_dnx dnx VSS 3f $ * wire load

* ---- dead-zone line on UPX: five inverters, L = 0.3 for ~120 ps a stage at tt (few stages, and a
* delay set by the same gate physics as the logic around it). Tap 4 is t_dz (~0.55 ns at tt),
* tap 5 t_indz: taps of one line, so t_indz stays above t_dz at every corner and INDZ is high
* whenever the pump is silent
XLU1P u1 upx VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 nf=1 $ delay stage: 2:1 for equal edges
XLU1N u1 upx VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 $ delay stage: minimum width, long L
XLU2P u2 u1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 nf=1 $ as stage 1
XLU2N u2 u1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 $ as stage 1
XLU3P u3 u2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 nf=1 $ as stage 1
XLU3N u3 u2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 $ as stage 1
XLU4P u4 u3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 nf=1 $ as stage 1; tap 4 = t_dz
XLU4N u4 u3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 $ as stage 1
XLU5P u5 u4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 $ INDZ stage: longer L, ~1.5 stages of delay: INDZ's margin over t_dz
XLU5N u5 u4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 $ INDZ stage, as XLU5P
Cw_u1 u1 VSS 1f $ * wire load
Cw_u2 u2 VSS 1f $ * wire load
Cw_u3 u3 VSS 1f $ * wire load
Cw_u4 u4 VSS 2f $ * wire load
Cw_u5 u5 VSS 1f $ * wire load

* ---- dead-zone line on DNX: a copy
XLD1P d1 dnx VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 nf=1 $ copy of the UPX line
XLD1N d1 dnx VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 $ copy
XLD2P d2 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 nf=1 $ copy
XLD2N d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 $ copy
XLD3P d3 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 nf=1 $ copy
XLD3N d3 d2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 $ copy
XLD4P d4 d3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 nf=1 $ copy; tap 4 = t_dz
XLD4N d4 d3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 $ copy
XLD5P d5 d4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 $ copy of XLU5P
XLD5N d5 d4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 $ copy of XLU5N
Cw_d1 d1 VSS 1f $ * wire load
Cw_d2 d2 VSS 1f $ * wire load
Cw_d3 d3 VSS 1f $ * wire load
Cw_d4 d4 VSS 2f $ * wire load
Cw_d5 d5 VSS 1f $ * wire load

* ---- pump drive: on for (offset - t_dz), and only with EN; both polarities for the
* transmission-gate switches
Xupg upx u4 EN VSS VSS VDD VDD upgb sky130_fd_sc_hd__nand3_1 $ low while UPX outlasts the dead zone and EN
XGU1P upon upgb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 $ drives the up switch's NMOS (10 um) and the next inverter
XGU1N upon upgb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ 2:1 for equal edges
XGU2P upop upon VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 $ drives the up switch's PMOS (20 um, ~40 fF)
XGU2N upop upon VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 $ 2:1 for equal edges
Xdng dnx d4 EN VSS VSS VDD VDD dng sky130_fd_sc_hd__and3_1 $ high while DNX outlasts the dead zone and EN
XGD1P dnop dng VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 $ drives the down switch's PMOS and the next inverter
XGD1N dnop dng VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ 2:1 for equal edges
XGD2P dnon dnop VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 $ drives the down switch's NMOS
XGD2N dnon dnop VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 $ 2:1 for equal edges
Cw_upgb upgb VSS 2f $ * wire load
Cw_upon upon VSS 3f $ * wire load
Cw_upop upop VSS 3f $ * wire load
Cw_dng dng VSS 2f $ * wire load
Cw_dnop dnop VSS 3f $ * wire load
Cw_dnon dnon VSS 3f $ * wire load

* ---- enable: EN low pulls the NMOS mirror gate to VSS (IB then flows into that switch) and the
* PMOS mirror gate to VDD, so both output devices are off behind their off switches
XEIP enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 $ EN inverter, slow signal: minimum
XEIN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ EN inverter
XMEN IB enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ sinks IB (20 uA) with IB near 0 when EN low
XMEP pb EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ lifts the PMOS mirror gate to VDD when EN low

* ---- mirrors: IB (20 uA) into MN0; unit devices (m=) so that the ratios are exact, since this kit
* bins a device by its total width. Sources on the rails; the switches sit at the drains, as
* transmission gates, so they conduct over the whole VCTRL range 0.4-1.4 V and no source node
* swings and kicks a mirror gate. A pulse's start shares the drain node (~30 fF) with VCTRL.
XMN0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.25 nf=1 m=2 $ diode, two 1 um units at 10 uA; short L keeps the drain node small
XMN1 nd IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.25 nf=1 m=40 $ sink, 20 x MN0: 0.40 mA at VCTRL 0.9 V, ~0.45 mA in a pulse
XMN3 pb IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.25 nf=1 m=2 $ 1 x MN0: 20 uA into MP0
XMP0 pb pb VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 nf=1 m=1 $ PMOS diode, one 3 um unit at 20 uA
XMP1 pd pb VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 nf=1 m=23 $ source, 23 x MP0: 0.41 mA at VCTRL 0.9 V, ~0.45 mA in a pulse
XMSUN VCTRL upon pd VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 $ up switch, NMOS half: conducts at low VCTRL
XMSUP VCTRL upop pd VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 $ up switch, PMOS half: conducts at high VCTRL
XMSDN VCTRL dnon nd VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 $ down switch, NMOS half
XMSDP VCTRL dnop nd VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 $ down switch, PMOS half
* mirror gates held still against the kick through the output devices' Cgd as a pulse starts
XCNB IB VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 $ ~0.5 pF on MN1's gate
XCPB pb VDD sky130_fd_pr__cap_mim_m3_1 W=16 L=16 $ ~0.5 pF on MP1's gate
Cw_ib IB VSS 5f $ * wire load
Cw_pb pb VSS 5f $ * wire load
Cw_nd nd VSS 5f $ * wire load
Cw_pd pd VSS 5f $ * wire load

* ---- INDZ: at the rise of UP & DN (the pfd's reset pulse, once a cycle, when the later edge
* arrives and the exclusive pulse ends), a flip-flop takes INDZ = (tap 5 of both lines still high),
* i.e. low if the exclusive pulse lasted longer than the line's delay to tap 5
Xnw u5 d5 VSS VSS VDD VDD nwide sky130_fd_sc_hd__and2_1 $ high while neither line shows a pulse older than tap 5
Xs UP DN VSS VSS VDD VDD s sky130_fd_sc_hd__and2_1 $ the pfd's reset pulse: once a cycle, as the later edge ends the exclusive pulse
Xsmp s nwide EN VSS VSS VDD VDD INDZ sky130_fd_sc_hd__dfrtp_1 $ INDZ, changes at one point of the cycle; low while EN low
Cw_nwide nwide VSS 2f $ * wire load
Cw_s s VSS 2f $ * wire load
Cw_indz INDZ VSS 5f $ * wire load
.ends dzcp
