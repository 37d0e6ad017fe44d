* dbl_toggle: divide-by-two of REF that marks alternate half-periods of the crystal.
* T/TB come from a symmetric differential master-slave latch pair: T and TB pass the same
* number of inversions from REF and mirror each other's circuit, so the T/TB crossing sits
* at the same delay after REF's rising edge for both directions (finding R9).
* SW/SWB are T/TB delayed by ~1.5 ns (an RC in each of two identical chains): they swap
* the slicer's chopper, which returns REF low; REF is high 3.1 ns at tt, 2.4-4.1 ns over the
* corners (doubler bench), and carries timing on its rising edge only (R8).
* MISS: an RC timer cleared while REF is high goes high about 15 ns after the last REF
* rising edge, and low again at the next one (R10). RSTB low holds T low.
.subckt dbl_toggle REF RSTB T TB SW SWB MISS VDD VSS

* ---- clocks: rb (master writes while REF low), ck = REF and not reset (slave writes)
XCI1p rb REF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1     $ REF's load here: ~3 fF
XCI1n rb REF VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
XRI1p rst RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 $ rst = not RSTB
XRI1n rst RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1  $ other half of the gate above
* ck = NOR(rb, rst): drives the two slave write stacks (symmetric load)
XCN1p ckx rb VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1      $ series pfets of the NOR, 2x for the stack
XCN2p ck rst ckx VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1  $ second series pfet of the NOR, same width
XCN1n ck rb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1  $ other half of the gate above
XCN2n ck rst VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1  $ other half of the gate above
Cw_rb rb VSS 3f $ * wire load
Cw_ck ck VSS 3f $ * wire load

* ---- master latch m/mb: written while rb is high with m = sb (not s)
XMA1p mb m VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1    $ weak keeper pfet: the write stack wins
XMA1n mb m VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1  $ other half of the gate above
XMA2p m mb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1    $ mirror of XMA1p
XMA2n m mb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1  $ other half of the gate above
XMW1a m rb mwa VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1     $ write stack: pulls m low when s is high
XMW1b mwa s VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1  $ data nfet of the write stack, same width
XMW2a mb rb mwb VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1    $ mirror stack: pulls mb low when sb is high
XMW2b mwb sb VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1  $ data nfet of the write stack, same width
Cw_m m VSS 2f $ * wire load
Cw_mb mb VSS 2f $ * wire load

* ---- slave latch s/sb: written while ck is high with s = m; identical to the master
XSA1p sb s VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1    $ weak keeper
XSA1n sb s VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1  $ other half of the gate above
XSA2p s sb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1  $ weak keeper, twin of XSA1p
XSA2n s sb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1  $ other half of the gate above
XSW1a s ck swx VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1     $ pulls s low when mb is high
XSW1b swx mb VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1  $ data nfet of the write stack, same width
XSW2a sb ck swy VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1    $ pulls sb low when m is high
XSW2b swy m VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1  $ data nfet of the write stack, same width
* reset: s held low (T low); the gate-grounded twin on sb keeps the two nodes' loads equal
XSR1 s rst VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1       $ beats the keeper pfet
XSR2 sb VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1      $ dummy of XSR1, always off
Cw_s s VSS 2f $ * wire load
Cw_sb sb VSS 2f $ * wire load

* ---- output buffers: two identical inverter pairs, s -> T and sb -> TB
XOA1p tai s VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1       $ small first stage: light load on the latch
XOA1n tai s VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
XOA2p T tai VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2       $ drives integrator, corrector, SW chain (~30 fF)
XOA2n T tai VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1  $ other half of the gate above
XOB1p tbi sb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1      $ twin of XOA1
XOB1n tbi sb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
XOB2p TB tbi VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2      $ twin of XOA2
XOB2n TB tbi VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1  $ other half of the gate above
Cw_tai tai VSS 2f $ * wire load
Cw_tbi tbi VSS 2f $ * wire load
* dummy inverter on TB: stands for the corrector's input inverter, which loads T alone
XDTp tdum TB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1     $ same sizes as the corrector's NOR input on T
XDTn tdum TB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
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

* ---- MISS: xm is cleared while REF is high, then charges through 90 kOhm into 200 fF;
* ---- it crosses the inverter's threshold ~12.5 ns after REF falls (~15 ns after it rose)
XMD xm REF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1        $ clears 200 fF in ~0.2 ns
XRM VDD xm VSS sky130_fd_pr__res_high_po W=0.35 L=97 $ ~90 kOhm
XCM xm VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ ~200 fF
XMI1p xmb xm VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1     $ long L: the slow ramp draws little crowbar
XMI1n xmb xm VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1  $ other half of the gate above
XMI2p MISS xmb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1   $ drives the logic's input
XMI2n MISS xmb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1  $ other half of the gate above
Cw_xm xm VSS 2f $ * wire load
Cw_xmb xmb VSS 2f $ * wire load
.ends dbl_toggle
