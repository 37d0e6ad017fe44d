* ------------------------------------------------------------------------------------------
* outbuf.spice -- CML-to-CMOS output buffer with a glitch-free clock gate
* ------------------------------------------------------------------------------------------
.subckt outbuf VCOP VCON GATE CLKOUTP CLKOUTN VDD VSS
* ---- converter, VCOP side (ap -> bp -> cp -> cq -> dp): two low-Vt stages AC-coupled and
* ---- self-biased at their trip point, so each side switches at its sine's mean (50 % duty),
* ---- then AC-coupled again into the standard-Vt stage 3, self-biased at its own trip point
* ---- (low- and standard-Vt trip points part by corner); ~8 fF a side on the tank
XCCP VCOP ap sky130_fd_pr__cap_mim_m3_1 W=5 L=5 ; 54 fF coupling: ~90 % of the tank swing reaches ap
XRFP ap bp VSS sky130_fd_pr__res_high_po W=0.35 L=50 ; 50 kOhm self-bias: tau ~3 ns, >> 1/f0
XN1P bp ap VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ; first gain stage, small: light tank load; low Vt: at ss, 1.71 V, -40 C standard devices leave ~0.1 V of overdrive at the trip point and no gain at 3.2 GHz
XP1P bp ap VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ; the kit's shortest low-Vt PMOS; 2:1 P/N puts the trip point near VDD/2
XN2P cp bp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ; squares the edge; same devices and ratio as stage 1, so the same trip point
XP2P cp bp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ; squares the edge
* ---- converter, VCON side (an -> bn -> cn -> cm -> dn), a mirror of the VCOP side
XCCN VCON an sky130_fd_pr__cap_mim_m3_1 W=5 L=5 ; matched coupling
XRFN an bn VSS sky130_fd_pr__res_high_po W=0.35 L=50 ; matched self-bias
XN1N bn an VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ; matched
XP1N bn an VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ; matched
XN2N cn bn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ; matched
XP2N cn bn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ; matched
* weak cross-coupled pair: cp and cn cross at mid-rail, skew between the sides is pulled in
XNXA cn cp VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; 1/4 of the main stage
XPXA cn cp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; 1/4 of the main stage
XNXB cp cn VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; 1/4 of the main stage
XPXB cp cn VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; 1/4 of the main stage
* ---- clock buffers: the gates' clocks cp -> dp -> ep -> fp -> gp (= CK) and cn -> ... -> gn
* (= CKB); the latch's clocks fp (= CKB) and fn (= CK); the flip-flops' clocks are dp (= CKB)
* and dn (= CK). Equal structures on the two sides; the dummy gates on dn balance flip-flop 1.
* The latch opens one gate before the gates are masked (CK low at gp/gn) and closes one gate
* before they unmask, so EN/ENB change only while masked; flip-flop to gate: T/2 + three gates.
XN3P dp cq VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ; dp = CKB: output path and the flip-flops' clock; fan-out ~2: a slow edge here skews the duty by corner
XP3P dp cq VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=1 ; output-path buffer
XCCQP cp cq sky130_fd_pr__cap_mim_m3_1 W=5 L=5 ; 54 fF coupling into stage 3
XRCQP cq dp VSS sky130_fd_pr__res_high_po W=0.35 L=20 ; 20 kOhm self-bias: tau ~1.4 ns
XN4P ep dp VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ; delay for the gate's timing
XP4P ep dp VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ; delay
XN6P fp ep VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ; fp = CKB: the latch's NMOS clock; fan-out ~2 (as dp)
XP6P fp ep VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ; fp
XDFN VSS fp VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ; dummy gate: fp carries as much gate as fn (the latch's PMOS clocks)
XDFP VDD fp VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ; dummy gate
XN7P gp fp VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ; gp = CK, drives the NAND
XP7P gp fp VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ; gp
XN3N dn cm VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ; dn = CK: output path and flip-flop 2's clock; fan-out ~2
XP3N dn cm VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=1 ; output-path buffer
XCCQN cn cm sky130_fd_pr__cap_mim_m3_1 W=5 L=5 ; matched coupling
XRCQN cm dn VSS sky130_fd_pr__res_high_po W=0.35 L=20 ; matched self-bias
XN4N en dn VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ; delay
XP4N en dn VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ; delay
XN6N fn en VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ; fn = CK: the latch's PMOS clock
XP6N fn en VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ; fn
XN7N gn fn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ; gn = CKB, drives the NOR
XP7N gn fn VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ; gn
XDMN VSS dn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ; dummy gate: flip-flop 1's NMOS clock load
XDMP VDD dn VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ; dummy gate: flip-flop 1's PMOS clock load
* ---- flip-flop 1: TSPC, rising edge of dp (CK falling); GATE -> q1 (kit flip-flops are too slow)
XF1P1 f1n1 GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; input stage, transparent while dp low
XF1P2 f1x dp f1n1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; clocked
XF1N1 f1x GATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; input stage
XF1P3 f1y dp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; precharge while dp low
XF1N2 f1y f1x f1n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; evaluate
XF1N3 f1n2 dp VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; clocked foot
XF1P4 f1qb f1y VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; output stage
XF1N4 f1qb dp f1n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; clocked
XF1N5 f1n3 f1y VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; output stage
XF1IN q1 f1qb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; restores polarity and isolates the node
XF1IP q1 f1qb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ; restores polarity
* ---- flip-flop 2: C2MOS master-slave on CK's falling edge, q1 -> s2 (= q1) and s2b (= not q1).
* Static and glitch-free: its outputs change once, one gate after dp rises.
* Clocked inverters "on while CK high" take dn on the NMOS and dp on the PMOS; "on while CK
* low" take dp on the NMOS and dn on the PMOS (dp and dn are complementary).
XM2P1 m2p1 q1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ; master, transparent while CK high
XM2P2 m2b dp m2p1 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ; master clock
XM2N2 m2b dn m2n1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ; master clock
XM2N1 m2n1 q1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ; master
XM2IN m2 m2b VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ; m2 = not m2b: wide, so that m2 reaches the slave in the same half period as m2b
XM2IP m2 m2b VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ; m2
XM2KP1 m2k1 m2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; master keeper (on only while the input side is off)
XM2KP2 m2b dn m2k1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; keeper on while CK low
XM2KN2 m2b dp m2k2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; keeper on while CK low
XM2KN1 m2k2 m2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; master keeper
XS2AP1 s2a1 m2 VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ; slave m2 -> s2b, transparent while CK low
XS2AP2 s2b dn s2a1 VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ; slave clock
XS2AN2 s2b dp s2a2 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ; slave clock
XS2AN1 s2a2 m2 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ; slave
XS2BP1 s2b1 m2b VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ; slave m2b -> s2
XS2BP2 s2 dn s2b1 VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ; slave clock
XS2BN2 s2 dp s2b2 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ; slave clock
XS2BN1 s2b2 m2b VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ; slave
XS2KAP1 s2k1 s2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; slave keeper s2 -> s2b
XS2KAP2 s2b dp s2k1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; keeper on while CK high
XS2KAN2 s2b dn s2k2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; keeper on while CK high
XS2KAN1 s2k2 s2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; keeper
XS2KBP1 s2k3 s2b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; slave keeper s2b -> s2
XS2KBP2 s2 dp s2k3 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; keeper on while CK high
XS2KBN2 s2 dn s2k4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; keeper on while CK high
XS2KBN1 s2k4 s2b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; keeper
* ---- latch, transparent while CK is low (clocked by fp/fn): clocked inverters s2b -> la (= EN)
* and s2 -> lb (= ENB), a clocked cross-coupled keeper holding both while CK is high (as strong
* as the input side, which is off then), and two-inverter buffers to the gates: ena (EN, NAND)
* and enb (ENB, NOR, whose 7 um PMOS is the heavy load)
XLAP1 la1 s2b VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ; EN clocked inverter, P stack
XLAP2 la fn la1 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ; on while CK low
XLAN2 la fp la2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ; on while CK low
XLAN1 la2 s2b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ; EN clocked inverter, N stack
XLBP1 lb1 s2 VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ; ENB clocked inverter, P stack
XLBP2 lb fn lb1 VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ; on while CK low
XLBN2 lb fp lb2 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ; on while CK low
XLBN1 lb2 s2 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ; ENB clocked inverter, N stack
XLKAP1 lk1 lb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; keeper lb -> la (never fights the input side)
XLKAP2 la fp lk1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; on while CK high
XLKAN2 la fn lk2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; on while CK high
XLKAN1 lk2 lb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; keeper
XLKBP1 lk3 la VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; keeper la -> lb
XLKBP2 lb fp lk3 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; on while CK high
XLKBN2 lb fn lk4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; on while CK high
XLKBN1 lk4 la VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; keeper
XBA1N lai la VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ; EN buffer, first inverter
XBA1P lai la VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ; EN buffer
XBA2N ena lai VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 ; EN buffer: drives the NAND's EN inputs (~10 fF)
XBA2P ena lai VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ; EN buffer
XBB1N lbi lb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ; ENB buffer, first inverter
XBB1P lbi lb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ; ENB buffer
XBB2N enb lbi VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ; ENB buffer: drives the NOR's 9 um ENB PMOS
XBB2P enb lbi VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=1 ; ENB buffer
* ---- gating gates (R7): one stage from complementary phases (sizes set for duty across the five
* corners and ss at -40 C: CLKOUTP high time within -9..+2 ps of T/2 in the outbuf bench at the
* five corners, -17 ps at ss, 1.71 V, -40 C). CLKOUTP = not NAND(gp, EN) and
* CLKOUTN = not NOR(gn, ENB), each through three inverters: NAND(CK, EN) is high while CK is low
* (CLKOUTP held low) and NOR(CKB, ENB) low (CLKOUTN held high), whatever EN does then. The
* clock transistor of each stack sits at the rail: the stack's inner node toggles every cycle,
* gated or not, so the first pulse after the gate opens is as wide as the rest. The EN/ENB
* transistors that only hold the off state are small (EN/ENB are quiet at CK edges).
XGNP1 xp gp VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ; NAND(CK, EN) -> CLKOUTP path
XGNP2 xp ena VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; NAND, holds xp high while EN low
XGNN1 xp ena gn1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ; NAND stack, EN at the output end
XGNN2 gn1 gp VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ; NAND stack, CK at the rail
XGRP1 gp1 gn VDD VDD sky130_fd_pr__pfet_01v8 W=9 L=0.15 nf=1 ; NOR(CKB, ENB) -> CLKOUTN path, CKB at the rail
XGRP2 xn enb gp1 VDD sky130_fd_pr__pfet_01v8 W=9 L=0.15 nf=1 ; NOR stack, ENB at the output end
XGRN1 xn gn VSS VSS sky130_fd_pr__nfet_01v8 W=2.4 L=0.15 nf=1 ; NOR fall
XGRN2 xn enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; NOR, holds xn low while ENB high
* ---- drivers into 200 fF: three inverters at fan-out ~2.5, the last NMOS with R_on ~190 Ohm at tt
XDA_P yp xp VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ; CLKOUTP chain, first inverter
XDB_P yp xp VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ; first inverter
XDC_P zp yp VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=1.16 pd=8 ps=8 ; pre-driver
XDD_P zp yp VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=2.32 pd=16 ps=16 ; pre-driver
XDE_P CLKOUTP zp VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.3 as=2.3 pd=16 ps=16 ; driver
XDF_P CLKOUTP zp VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8 ad=5.75 as=5.75 pd=40 ps=40 ; driver
XDA_N yn xn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ; CLKOUTN chain, first inverter
XDB_N yn xn VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ; first inverter
XDC_N zn yn VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=1.16 pd=8 ps=8 ; pre-driver
XDD_N zn yn VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=2.32 pd=16 ps=16 ; pre-driver
XDE_N CLKOUTN zn VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.3 as=2.3 pd=16 ps=16 ; driver
XDF_N CLKOUTN zn VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8 ad=5.75 as=5.75 pd=40 ps=40 ; driver
* ---- wire loads (estimates until drawn)
Cw_ap ap VSS 1f $ * wire load
Cw_an an VSS 1f $ * wire load
Cw_bp bp VSS 1f $ * wire load
Cw_bn bn VSS 1f $ * wire load
Cw_cp cp VSS 3f $ * wire load
Cw_cn cn VSS 3f $ * wire load
Cw_dp dp VSS 4f $ * wire load
Cw_dn dn VSS 4f $ * wire load
Cw_ep ep VSS 2f $ * wire load
Cw_fp fp VSS 4f $ * wire load
Cw_gp gp VSS 3f $ * wire load
Cw_en en VSS 2f $ * wire load
Cw_fn fn VSS 4f $ * wire load
Cw_gn gn VSS 3f $ * wire load
Cw_f1x f1x VSS 1f $ * wire load
Cw_f1y f1y VSS 1f $ * wire load
Cw_f1qb f1qb VSS 1f $ * wire load
Cw_q1 q1 VSS 2f $ * wire load
Cw_m2b m2b VSS 1f $ * wire load
Cw_m2 m2 VSS 1f $ * wire load
Cw_s2 s2 VSS 2f $ * wire load
Cw_s2b s2b VSS 2f $ * wire load
Cw_enb enb VSS 3f $ * wire load
Cw_la la VSS 1f $ * wire load
Cw_lb lb VSS 1f $ * wire load
Cw_lai lai VSS 1f $ * wire load
Cw_lbi lbi VSS 1f $ * wire load
Cw_ena ena VSS 3f $ * wire load
Cw_xp xp VSS 2f $ * wire load
Cw_xn xn VSS 2f $ * wire load
Cw_yp yp VSS 2f $ * wire load
Cw_zp zp VSS 5f $ * wire load
Cw_yn yn VSS 2f $ * wire load
Cw_zn zn VSS 5f $ * wire load
.ends outbuf
