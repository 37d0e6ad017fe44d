* ------------------------------------------------------------------------------------------
* blocks_bhv.spice -- behavioural blocks of the loop model
* ------------------------------------------------------------------------------------------
* Each has its transistor leaf's ports: a deck swaps one by changing a subcircuit name. Ideal
* switches, B-sources and XSPICE gates are allowed here and nowhere in blocks/. Times are set
* explicitly: XSPICE gates and bridges default to 1 ns.

.model bhv_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model bhv_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1e-16
+ t_rise=2e-11 t_fall=2e-11)
.model bhv_and d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-16)
.model bhv_or d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-16)
.model bhv_xor d_xor(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-16)
.model bhv_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-16)
.model bhv_hi d_pullup(load=1e-16)
.model bhv_sw sw(vt=0.9 vh=0 ron=50 roff=1e12)

* --- oscillator: vco_ph.va (OpenVAF), a phase state --------------------------------------
.subckt vco_bhv VCOP VCON VCTRL B3 B2 B1 B0 IB EN VDD VSS
+ fnom=3.2e9 ftop=3.6e9 rstep=0.016 k1=0.02 k2=0 k3=0 v0=0.9 amp=1.0 vcm=0.9 rout=100
.model vph vco_ph(fnom={fnom} ftop={ftop} rstep={rstep} k1={k1} k2={k2} k3={k3} v0={v0}
+ amp={amp} vcm={vcm} rout={rout})
N1 VCOP VCON VCTRL B3 B2 B1 B0 ph vph
* the phase node has no DC path of its own; 1e15 Ohm leaks its 1 pF scale in 1000 s
Rph ph 0 1e15
.ends vco_bhv

* --- sub-sampling detector ---------------------------------------------------------------
* samples VCOP - VCON at REF's rising edge (tracks while REF is low); PULSE = 1 ns from tpd
* after REF rises, while EN is high
.subckt sspd_bhv VCOP VCON REF EN SP SN PULSE VDD VSS tpd=0.5n tpw=1n
Brefb refb 0 V = 1.8 - v(REF)
S1 VCOP SP refb 0 bhv_sw
S2 VCON SN refb 0 bhv_sw
Chp SP 0 30f
Chn SN 0 30f
* PULSE: REF delayed tpd, and not REF delayed tpd + tpw, and EN
Aref [REF] [refd] bhv_adc
Aen [EN] [end] bhv_adc
Ad1 refd r1 dly1
Ad2 refd r2 dly2
.model dly1 d_buffer(rise_delay={tpd} fall_delay={tpd} input_load=1e-16)
.model dly2 d_buffer(rise_delay={tpd+tpw} fall_delay={tpd+tpw} input_load=1e-16)
Ain r2 r2b bhv_inv
Aa [r1 r2b end] pd bhv_and
Ada [pd] [PULSE] bhv_dac
.ends sspd_bhv

* --- pulsed transconductance pump --------------------------------------------------------
* i(VCTRL) = imax * tanh(gm * g(G) * (SP - SN) / imax) while PULSE is high
.subckt sscp_bhv SP SN PULSE EN G1 G0 IB VCTRL VDD VSS gm=42u imax=20u
* G1G0 = 00, 01, 10, 11 -> x0.75, 1, 1.25, 1.5
Bp 0 VCTRL I = (v(PULSE) / 1.8) * (v(EN) > 0.9) * {imax}
+ * tanh({gm} * (0.75 + 0.25 * ((v(G1) > 0.9) * 2 + (v(G0) > 0.9))) * (v(SP) - v(SN)) / {imax})
.ends sscp_bhv

* --- loop filter: R + C1 beside C2; PRESET ties VCTRL and C1 to VPRE ---------------------
.subckt lpf_bhv VCTRL PRESET VPRE VSS r=8k c1=80p c2=4p
R1 VCTRL n1 {r}
C1 n1 VSS {c1}
C2 VCTRL VSS {c2}
S1 VPRE VCTRL PRESET 0 bhv_sw
S2 VPRE n1 PRESET 0 bhv_sw
.ends lpf_bhv

* --- divider -----------------------------------------------------------------------------
.subckt div32_bhv VCOP VCON CKDIV VDD VSS
Bd d 0 V = 0.9 + 10 * (v(VCOP) - v(VCON))
Aa [d] [dd] bhv_adc
Af dd q dv32
.model dv32 d_fdiv(div_factor=32 high_cycles=16 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
Ao [q] [CKDIV] bhv_dac
.ends div32_bhv

* --- phase-frequency detector: two reset flip-flops, reset through trst ------------------
.subckt pfd_bhv REF CKDIV UP DN VDD VSS trst=150p
Ar [REF] [r] bhv_adc
Ac [CKDIV] [c] bhv_adc
Ahi one bhv_hi
Afu one r NULL rst qu NULL pffu
Afd one c NULL rst qd NULL pffu
.model pffu d_dff(clk_delay=2e-11 set_delay=2e-11 reset_delay=2e-11 ic=0
+ rise_delay=1e-12 fall_delay=1e-12)
Aa [qu qd] both bhv_and
Ad both rst dlyr
.model dlyr d_buffer(rise_delay={trst} fall_delay={trst} input_load=1e-16)
Ao [qu qd] [UP DN] bhv_dac
.ends pfd_bhv

* --- dead-zone pump ----------------------------------------------------------------------
* idz only for the part of an UP or DN pulse beyond tdz; INDZ falls for tstr after any pulse
* wider than tind
.subckt dzcp_bhv UP DN EN IB INDZ VCTRL VDD VSS idz=450u tdz=500p tind=550p tstr=12n
Au [UP] [u] bhv_adc
Ad [DN] [d] bhv_adc
Ae [EN] [e] bhv_adc
Au1 u ud dlyz
Ad1 d dd dlyz
.model dlyz d_buffer(rise_delay={tdz} fall_delay=1e-12 input_load=1e-16)
Aup [u ud e] upz bhv_and
Adn [d dd e] dnz bhv_and
Ao [upz dnz] [upa dna] bhv_dac
* the pump's compliance: its sources fade within 0.2 V of the rails
Bi 0 VCTRL I = {idz} * (v(upa) * min(1, max(0, (1.8 - v(VCTRL) - 0.2) / 0.2))
+ - v(dna) * min(1, max(0, (v(VCTRL) - 0.2) / 0.2))) / 1.8
* INDZ: a pulse wider than tind charges a stretcher that holds INDZ low for about tstr
Au2 u ui dlyi
Ad2 d di dlyi
.model dlyi d_buffer(rise_delay={tind} fall_delay=1e-12 input_load=1e-16)
Awu [u ui] wu bhv_and
Awd [d di] wd bhv_and
Aw [wu wd] w bhv_or
Aow [w] [wa] bhv_dac
Bs 0 s I = (v(wa) > 0.9) * 1e-2 * (1.8 - v(s)) - 0.9 / {tstr} * 1e-12 * (v(s) > 0)
Cs s 0 1p
Bz INDZ 0 V = 1.8 * (v(s) < 0.9) * (v(EN) > 0.9)
.ends dzcp_bhv

* --- dual-edge doubler (ideal: slices at VHALF, no duty error) ----------------------------
.subckt doubler_bhv XTAL RSTN HOLD INT_RST IB_DBL IB_INT VHALF REF MISS VDD VSS tw=2.5n
Bx x 0 V = 0.9 + 20 * (v(XTAL) - v(VHALF))
Ax [x] [xd] bhv_adc
Ad xd xw dlyw
.model dlyw d_buffer(rise_delay={tw} fall_delay={tw} input_load=1e-16)
Ao [xd xw] r bhv_xor
Ar [r] [REF] bhv_dac
Rm MISS 0 1meg
.ends doubler_bhv

* --- PFD and dead-zone pump, UP and DN kept digital (the loop model's FLL) ------------------
* pfd_bhv into dzcp_bhv with the same gates and delays, but UP and DN never become analog
* nodes: their bridges' ramps would place four analog breakpoints every reference cycle.
* REFD and INIT (both flip-flops held reset while high) are digital, CKDIV and EN analog.
.subckt fll_bhv REFD INIT CKDIV EN INDZ VCTRL VDD VSS trst=150p idz=450u tdz=500p tind=550p
+ tstr=12n
Ar [CKDIV EN] [c e] bhv_adc
Ahi one bhv_hi
Afu one REFD NULL rsti u NULL pffu
Afd one c NULL rsti d NULL pffu
Ari [rst INIT] rsti bhv_or
.model pffu d_dff(clk_delay=2e-11 set_delay=2e-11 reset_delay=2e-11 ic=0
+ rise_delay=1e-12 fall_delay=1e-12)
Aa [u d] both bhv_and
Ad both rst dlyr
.model dlyr d_buffer(rise_delay={trst} fall_delay={trst} input_load=1e-16)
Au1 u ud dlyz
Ad1 d dd dlyz
.model dlyz d_buffer(rise_delay={tdz} fall_delay=1e-12 input_load=1e-16)
Aup [u ud e] upz bhv_and
Adn [d dd e] dnz bhv_and
Ao [upz dnz] [upa dna] bhv_dac
Bi 0 VCTRL I = {idz} * (v(upa) * min(1, max(0, (1.8 - v(VCTRL) - 0.2) / 0.2))
+ - v(dna) * min(1, max(0, (v(VCTRL) - 0.2) / 0.2))) / 1.8
Au2 u ui dlyi
Ad2 d di dlyi
.model dlyi d_buffer(rise_delay={tind} fall_delay=1e-12 input_load=1e-16)
Awu [u ui] wu bhv_and
Awd [d di] wd bhv_and
Aw [wu wd] w bhv_or
Aow [w] [wa] bhv_dac
Bs 0 s I = (v(wa) > 0.9) * 1e-2 * (1.8 - v(s)) - 0.9 / {tstr} * 1e-12 * (v(s) > 0)
Cs s 0 1p
Bz INDZ 0 V = 1.8 * (v(s) < 0.9) * (v(EN) > 0.9)
.ends fll_bhv
