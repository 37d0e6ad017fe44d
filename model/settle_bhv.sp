* model-loop: the behavioural loop at tt, from handover to lock (make model-loop)
* Band kept with the oscillator foff fast at VPRE = VHALF (20 MHz by default; half a band step is
* about 22 MHz at tt); FLL_EN until INDZ has held for HOLD REF cycles (make's HOLD, 128 by
* default), then SS_EN (benches/handover.v, the bench's stand-in for the sequencer). xph is the
* crystal's phase at t = 0, which sets where the divider's edge starts against REF.
* Run from build/model, where make puts vco_ph.osdi and handover.vvp; benches/model_sweep.py
* runs copies of this deck with other .param lines.
.include ../../model/blocks_bhv.spice
Vdd VDD 0 1.8
.param xph=30 foff=20e6
Vx XTAL 0 SIN(0.9 0.5 50MEG 0 0 {xph})
Vh VHALF 0 0.9
xdbl XTAL VDD 0 0 0 0 VHALF REF MISS VDD 0 doubler_bhv
Vg1 G1 0 0
Vg0 G0 0 1.8
Vb3 B3 0 1.8
Vb2 B2 0 0
Vb1 B1 0 0
Vb0 B0 0 0
Vpre VPRE 0 0.9
Vps PRESET 0 0
* code 8 at 0.9 V: ftop / sqrt(1 + 8 * 0.016) = 3.2 GHz + foff, K_vco = 0.02 * f = 64 MHz/V
xvco VCOP VCON VCTRL B3 B2 B1 B0 0 VDD VDD 0 vco_bhv ftop={(3.2e9 + foff) * sqrt(1 + 8 * 0.016)} k1=0.02
xsspd VCOP VCON REF SSEN SP SN PULSE VDD 0 sspd_bhv
xsscp SP SN PULSE SSEN G1 G0 0 VCTRL VDD 0 sscp_bhv
xlpf VCTRL PRESET VPRE 0 lpf_bhv
xdiv VCOP VCON CKDIV VDD 0 div32_bhv
xpfd REF CKDIV UP DN VDD 0 pfd_bhv
* dead zone and INDZ threshold as the transistor dzcp's at tt (fll bench: 563 ps, 710 ps, 0.40 mA)
xdz UP DN FLLEN 0 INDZ VCTRL VDD 0 dzcp_bhv idz=400u tdz=563p tind=710p
Bwin win 0 V = 1.8 * (abs(v(SP) - v(SN)) < 0.1)
Ar [REF INDZ win] [refd indzd wind] bhv_adc
Ah [refd indzd wind] [flld ssd doned] hvmod
.model hvmod d_cosim simulation="ivlng" sim_args=["handover.vvp"]
Ao [flld ssd doned] [FLLEN SSEN DONE] bhv_dac
.ic v(VCTRL)=0.9 v(xlpf.n1)=0.9 v(xvco.ph)=0
.option method=trap
.control
pre_osdi vco_ph.osdi
set num_threads=1
stop when v(DONE) > 0.9
tran 5p 10u 0 5p
set filetype=binary
write settle_bhv.raw v(VCTRL) v(VCOP) v(VCON) v(REF) v(SSEN) v(FLLEN) v(INDZ) v(CKDIV)
.endc
.end
