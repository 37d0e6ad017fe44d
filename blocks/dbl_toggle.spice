* ------------------------------------------------------------------------------------------
* dbl_toggle.spice -- REF divided by two: T/TB, swap delay, MISS
* ------------------------------------------------------------------------------------------
.subckt dbl_toggle REF RSTB T TB SW SWB MISS VDD VSS

* ---- clocks: ckb = NAND(REF, RSTB), ck = not ckb; RSTB low holds the slave (T low)
XCN1p ckb REF VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 $ REF's load here ~6 fF
XCN2p ckb RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 $ other half of the NAND
XCN1n ckb REF ckx VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 $ REF next to the output: the sharper falling ckb
XCN2n ckx RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 $ second series nfet of the NAND, same width
XCK2p ck ckb VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 $ a steep rising ck: the slave's clock nfets set T's falling edge, which the bridge times (~40 fF)
XCK2n ck ckb VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 $ other half of the gate above
XRI1p rst RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 $ rst = not RSTB, for the slave's reset nfet
XRI1n rst RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ other half of the gate above
Cw_ckx ckx VSS 1f $ * wire load
Cw_ck ck VSS 4f $ * wire load
Cw_ckb ckb VSS 4f $ * wire load

* ---- master m/mb: m = not s, mb = not sb while ck is low, held while ck is high
XME1p mep s VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ write s -> m; settled long before REF rises: small
XME2p m ck mep VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ clock pfet, next to the output
XME2n m ckb men VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ clock nfet, next to the output
XME1n men s VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ data nfet
XMF1p mfp sb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ twin: sb -> mb
XMF2p mb ck mfp VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ clock pfet, next to the output
XMF2n mb ckb mfn VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ clock nfet, next to the output
XMF1n mfn sb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ data nfet
XMG1p mgp mb VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 $ master hold mb -> m, on while ck is high
XMG2p m ckb mgp VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 $ clock pfet, next to the output
XMG2n m ck mgn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ clock nfet, next to the output
XMG1n mgn mb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ data nfet
XMH1p mhp m VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 $ twin: m -> mb
XMH2p mb ckb mhp VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 $ clock pfet, next to the output
XMH2n mb ck mhn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ clock nfet, next to the output
XMH1n mhn m VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ data nfet
Cw_m m VSS 2f $ * wire load
Cw_mb mb VSS 2f $ * wire load

* ---- slave s/sb: s = not mb, sb = not m while ck is high, held while ck is low; every edge
* ---- driven by a clocked stack, no keeper in the timing path (R14)
XSA1p sap mb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 $ write mb -> s: the pfets give s's rising edge
XSA2p s ckb sap VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 $ clock pfet, next to the output
XSA2n s ck san VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 $ clock nfet: s's falling edge, timed by the bridge; W=6 for 0.4 ps/sigma
XSA1n san mb VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 $ data nfet
XSB1p sbp m VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 $ twin: m -> sb
XSB2p sb ckb sbp VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 $ clock pfet, next to the output
XSB2n sb ck sbn VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 $ clock nfet, next to the output
XSB1n sbn m VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 $ data nfet
XSC1p scp sb VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 $ hold sb -> s, off while the slave writes
XSC2p s ck scp VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 $ clock pfet, next to the output
XSC2n s ckb scn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ clock nfet, next to the output
XSC1n scn sb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ data nfet
XSD1p sdp s VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 $ twin: s -> sb
XSD2p sb ck sdp VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 $ clock pfet, next to the output
XSD2n sb ckb sdn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ clock nfet, next to the output
XSD1n sdn s VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ data nfet
* reset: s low and sb high (T low), over the hold stacks; the gate-tied-off twins keep the loads equal
XSR1 s rst VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ beats the hold stack's pfets
XSR2 sb VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ dummy of XSR1, always off
XSR3 sb RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 $ beats the hold stack's nfets
XSR4 s VDD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 $ dummy of XSR3, always off
Cw_s s VSS 2f $ * wire load
Cw_sb sb VSS 2f $ * wire load

* ---- output buffers: s -> T and sb -> TB, twins
XOA1p tai s VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 $ times T's falling edge on s's fall: wide for matching
XOA1n tai s VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ other half of the gate above
XOA2p T tai VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 $ drives integrator, corrector, SW chain (~30 fF)
XOA2n T tai VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 $ T's falling edge: as wide as the pfet
XOB1p tbi sb VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 $ twin of XOA1
XOB1n tbi sb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ other half of the gate above
XOB2p TB tbi VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 $ twin of XOA2
XOB2n TB tbi VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 $ other half of the gate above
Cw_tai tai VSS 2f $ * wire load
Cw_tbi tbi VSS 2f $ * wire load
* dummy gates on TB: stand for the corrector's inputs, which load T alone (its NOR3 and its
* window's clear)
XDTp tdum TB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1     $ same sizes as the corrector's NOR3 input on T
XDTn tdum TB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
XDTw VSS TB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1  $ as the corrector's window clear on T
Cw_tdum tdum VSS 2f $ * wire load

* ---- swap delay: T -> inv -> RC (11 kOhm, 100 fF) -> 3 inv -> SW (T delayed ~1.5 ns);
* ---- TB -> identical chain -> SWB. Its rise/fall skew moves REF's falling edge only.
XDA1p da1 T VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1   $ small: light load on T
XDA1n da1 T VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1  $ other half of the gate above
XRA da1 da2 VSS sky130_fd_pr__res_high_po W=0.35 L=11 $ ~11 kOhm
XCA da2 VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ ~100 fF: RC ~1.1 ns: REF high ~2.5-3 ns
XDA2p da3 da2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1  $ long L: little crowbar on the slow ramp
XDA2n da3 da2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1  $ other half of the gate above
XDA3p da4 da3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1  $ restoring inverter after the slow one
XDA3n da4 da3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
XDA4p SW da4 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1     $ drives the chopper gates (~15 fF)
XDA4n SW da4 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1  $ other half of the gate above
XDB1p db1 TB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1  $ twin chain for SWB
XDB1n db1 TB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1  $ other half of the gate above
XRB db1 db2 VSS sky130_fd_pr__res_high_po W=0.35 L=11 $ matched to XRA
XCB db2 VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ matched to XCA
XDB2p db3 db2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1  $ twin of XDA2p (long L on the slow ramp)
XDB2n db3 db2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1  $ other half of the gate above
XDB3p db4 db3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1  $ twin of XDA3p
XDB3n db4 db3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
XDB4p SWB db4 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1  $ twin of XDA4p: drives the chopper gates
XDB4n SWB db4 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1  $ other half of the gate above
Cw_da1 da1 VSS 2f $ * wire load
Cw_da3 da3 VSS 2f $ * wire load
Cw_da4 da4 VSS 2f $ * wire load
Cw_db1 db1 VSS 2f $ * wire load
Cw_db3 db3 VSS 2f $ * wire load
Cw_db4 db4 VSS 2f $ * wire load

* ---- MISS: xm is cleared for ~0.4 ns from each rising edge of REF (whatever level REF then
* ---- stops at) and charges through 150 kOhm into 200 fF: MISS ~21 ns after the last edge,
* ---- after the integrator's watchdog (~18 ns) has fired
XRD1 rdb REF VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 $ rdb = not REF, ~0.4 ns late: the pulse's width
XRD2 rdb REF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 $ other half of the gate above
XMD xm REF xmx VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 $ clear while REF high and rdb still high
XMD2 xmx rdb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 $ series nfet of the clear
XRM VDD xm VSS sky130_fd_pr__res_high_po W=0.35 L=162 $ ~150 kOhm
XCM xm VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ ~200 fF
XMI1p xmb xm VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1     $ long L: the slow ramp draws little crowbar
XMI1n xmb xm VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1  $ other half of the gate above
XMI2p MISS xmb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1   $ drives the logic's input
XMI2n MISS xmb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
Cw_xm xm VSS 2f $ * wire load
Cw_xmx xmx VSS 1f $ * wire load
Cw_rdb rdb VSS 2f $ * wire load
Cw_xmb xmb VSS 2f $ * wire load
.ends dbl_toggle
