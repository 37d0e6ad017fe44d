* ------------------------------------------------------------------------------------------
* bias.spice -- constant-gm reference, bias currents, VHALF and VPRE
* ------------------------------------------------------------------------------------------
.subckt bias EN PSEL1 PSEL0 IB_VCO IB_DBL IB_INT IB_CP IB_FLL VHALF VPRE VDD VSS
* ---- enable inverter and control inverters
XMEI1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; EN inverter, static load only
XMEI2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; EN inverter
XMP1I1 P1B PSEL1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; PSEL1 inverter for the mux
XMP1I2 P1B PSEL1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; PSEL1 inverter
XMP0I1 P0B PSEL0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; PSEL0 inverter for the mux
XMP0I2 P0B PSEL0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; PSEL0 inverter
*
* ---- constant-gm core, I0 = 5 uA: gm(M1) = 1/R to first order, R the loop filter's poly, so the
* ---- gm*R of every receiving NMOS diode tracks the filter
XM1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ; unit NMOS, L = 2 for low channel-length modulation
XM2 VP VN nr VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=4 ; 4 x M1: gm(M1) ~ 1/R
XR0 nr VSS VSS sky130_fd_pr__res_high_po W=1 L=43.3 ; R ~ 14.8 kOhm sets I0 = 5 uA (IB_VCO 100 uA at tt); the filter's poly
XM3 VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ; reference diode, unit of every output; lvt: Vsg ~0.75 V leaves headroom; small area keeps VP fast
XM4 VN VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ; feeds M1, mirror of M3
*
* ---- start-up: X high while VN is low injects M3's current into M1; off once VN is up
XMX1 X ENB xm VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ; weak pull-up (two L=8 in series): ~0.7 uA while running
XMX0 xm ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ; second half; a single L=20 falls in a bin whose Pclm < 0 at 105 C
XMX2 X VN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ; pulls X low once the core runs
XMX3 X ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; holds X low while disabled
XMS VP X VN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ; start-up injector, off in operation (X ~ 0)
XMS2 VPC X VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ; start-up: pulls the cascode gates down at once
*
* ---- disable: mirror gates to their rails while EN is low (start-up held, ladders open)
XMD1 VP EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; PMOS mirror gates to VDD
XMD2 VPC EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; cascode gate to VDD
XMD3 VN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; NMOS mirror gates to VSS
*
* ---- cascode bias VPC
XM5 VPC VN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ; I0/2 for the cascode bias
XMBC VPC VPC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1.5 nf=1 ; weak diode on I0/2: mirror drains 0.25-0.38 V below VDD over the corners
*
* ---- outputs: mirror (gate VP) + cascode (gate VPC); each output its own multiple of M3, within
* ---- 0.7 % at every corner while its pin moves 0.4-1.2 V (bias bench)
XMO1 o1 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 m=20 ; IB_VCO = 20 I0
XMC1 IB_VCO VPC o1 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 m=20 ; cascode, L = 1 for its gain: ratio flat over the pin range
XMO2 o2 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 m=4 ; IB_DBL = 4 I0
XMC2 IB_DBL VPC o2 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 m=4 ; cascode
XMO3 o3 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 m=4 ; IB_INT = 4 I0
XMC3 IB_INT VPC o3 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 m=4 ; cascode
XMO4 o4 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 m=4 ; IB_CP = 4 I0
XMC4 IB_CP VPC o4 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 m=4 ; cascode
XMO5 o5 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 m=4 ; IB_FLL = 4 I0
XMC5 IB_FLL VPC o5 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 m=4 ; cascode
*
* ---- ladders: one for VHALF alone, one for the VPRE taps, so that the VPRE mux's charge
* kicks never reach VHALF's reference; header and footer switches on EN, shared
XMLH lt ENB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ; header, ~100 Ohm against 360 kOhm: < 0.3 mV on the taps
XMLF lb EN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ; footer, ~100 Ohm, matches the header
XRL1 lt l11 VSS sky130_fd_pr__res_high_po W=1 L=184 ; 60 kOhm unit, 12 in series; equal units: ratios, not values, set the taps
XRL2 l11 l10 VSS sky130_fd_pr__res_high_po W=1 L=184 ; unit
XRL3 l10 l9 VSS sky130_fd_pr__res_high_po W=1 L=184 ; unit
XRL4 l9 l8 VSS sky130_fd_pr__res_high_po W=1 L=184 ; unit
XRL5 l8 thi VSS sky130_fd_pr__res_high_po W=1 L=184 ; unit: thi = 7/12 VDD
XRL6 thi tmb VSS sky130_fd_pr__res_high_po W=1 L=184 ; unit: tmb = 6/12 VDD
XRL7 tmb tlo VSS sky130_fd_pr__res_high_po W=1 L=184 ; unit: tlo = 5/12 VDD
XRL8 tlo l4 VSS sky130_fd_pr__res_high_po W=1 L=184 ; unit
XRL9 l4 l3 VSS sky130_fd_pr__res_high_po W=1 L=184 ; unit
XRL10 l3 l2 VSS sky130_fd_pr__res_high_po W=1 L=184 ; unit
XRL11 l2 l1 VSS sky130_fd_pr__res_high_po W=1 L=184 ; unit
XRL12 l1 lb VSS sky130_fd_pr__res_high_po W=1 L=184 ; unit
XRH1 lt tmid VSS sky130_fd_pr__res_high_po W=1 L=1105 ; VHALF ladder: two equal ~360 kOhm halves (2.5 uA)
XRH2 tmid lb VSS sky130_fd_pr__res_high_po W=1 L=1105 ; lower half
XCT1 tmid VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.8 pF: filters the ladder's noise at the buffer input
XCT2 thi VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.8 pF: absorbs the mux's charge kicks
XCT3 tlo VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.8 pF: absorbs the mux's charge kicks
XCT4 tmb VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.8 pF: absorbs the mux's charge kicks
*
* ---- VPRE mux: P1 ? (P0 ? mid : hi) : (P0 ? lo : mid), transmission gates; hi/lo = VHALF +- VDD/12
XTA1N ma P0B tmb VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; P1=0, P0=0: mid
XTA1P ma PSEL0 tmb VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; TG pair
XTA2N ma PSEL0 tlo VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; P1=0, P0=1: lo
XTA2P ma P0B tlo VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; TG pair
XTB1N mb P0B thi VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; P1=1, P0=0: hi
XTB1P mb PSEL0 thi VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; TG pair
XTB2N mb PSEL0 tmb VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; P1=1, P0=1: mid
XTB2P mb P0B tmb VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; TG pair
XTC1N vsel P1B ma VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; second level, P1 = 0
XTC1P vsel PSEL1 ma VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; TG pair
XTC2N vsel PSEL1 mb VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; second level, P1 = 1
XTC2P vsel P1B mb VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; TG pair
XCSEL vsel VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 ; 0.2 pF: holds the buffer input through mux edges
*
* ---- VHALF buffer: OTA, tail 4 I0 = 20 uA, unity gain, load-compensated (the big capacitors only
* ---- add phase margin); ~95 pF against the corrector's 50 MHz kicks: 50 fC moves VHALF < 1 mV
XMHT ht VN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=4 ; tail, 4 x M1 = 20 uA: sinks or sources the corrector's mean current
XMHA hd tmid ht VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ; + input (diode side); lvt: tail headroom at 0.85 V in
XMHB VHALF VHALF ht VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ; - input, unity-gain feedback
XMHC hd hd VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ; mirror load diode; lvt keeps its Vds near the output's (low offset)
XMHD VHALF hd VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ; mirror load output
XCH VHALF VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 ; 5 pF MIM: the fastest part of a kick
XMCH VSS VHALF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=5 nf=1 m=55 ; ~45 pF gate cap to VSS (inverted at 0.9 V); lvt mirrors the PMOS half's C-V
XMCP VDD VHALF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=5 nf=1 m=55 ; ~45 pF gate cap to VDD: the split starts VHALF near VDD/2 at power-up
*
* ---- VPRE buffer: OTA, tail 9 I0 = 45 uA: the filter's 84 pF, behind its ~2 kOhm preset switch,
* ---- within 1 mV ~2 us after a PSEL step
XMPT pt VN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=9 ; tail, 9 x M1 = 45 uA: slew 0.5 V/us into 84 pF
XMPA pd vsel pt VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=1 ; + input, wide: weak inversion, gm ~0.65 mS
XMPB VPRE VPRE pt VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=1 ; - input, unity-gain feedback
XMPC pd pd VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ; mirror load diode
XMPD VPRE pd VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ; mirror load output
XCP VPRE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 ; 1.8 pF: with the preset open, output pole well below the mirror pole
* ---- wire loads on the nodes that switch
Cw_enb ENB VSS 3f $ * wire load
Cw_p1b P1B VSS 2f $ * wire load
Cw_p0b P0B VSS 2f $ * wire load
Cw_x X VSS 1f $ * wire load
Cw_ma ma VSS 2f $ * wire load
Cw_mb mb VSS 2f $ * wire load
.ends bias
