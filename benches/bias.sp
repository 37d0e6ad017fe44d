bias and xbuf bench: output currents and their compliance, VHALF, VPRE, start-up, power; crystal squarer
* ------------------------------------------------------------------------------------------
* bias.sp -- bias generator and crystal squarer
* ------------------------------------------------------------------------------------------

V1 VDD 0 {vdd}
* the bias copy under test powers up (0.2 us ramp) before EN rises at 0.5 us
VMB VDDB 0 PWL(0 0 0.2u {vdd})
VMX VDD VDDX 0
VMY VDD VDDY 0

* ---------------- bias under test: outputs into diode-connected NMOS like the blocks'
XB ENA P1 P0 IB1 IB2 IB3 IB4 IB5 VHALF VPRE VDDB 0 bias
* 100 Ohm sense resistors: a current read through a voltage source carries trap's ringing
* on the capacitor currents (~1 % after the EN step), a resistor's does not
RA1 IB1 IB1D 100
RA2 IB2 IB2D 100
RA3 IB3 IB3D 100
RA4 IB4 IB4D 100
RA5 IB5 IB5D 100
* receivers: the vco's diode (W=6 L=0.5, 100 uA) and a 20 uA unit (W=2 L=0.5)
XD1 IB1D IB1D 0 0 sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1
XD2 IB2D IB2D 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
XD3 IB3D IB3D 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
XD4 IB4D IB4D 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
XD5 IB5D IB5D 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1

* enable and PSEL sequence (transient): EN at 0.5 us; PSEL 00 / 01 / 10 / 11 every 5 us from 13 us
VEN ENA 0 PWL(0 0 0.5u 0 0.502u {vdd})
VP1 P1 0 PWL(0 0 18u 0 18.002u {vdd})
VP0 P0 0 PWL(0 0 13u 0 13.002u {vdd} 18u {vdd} 18.002u 0 23u 0 23.002u {vdd})
* the filter's 84 pF, charged to 0.4 V, tied to VPRE at 8 us through the lpf's preset switch (~2 kOhm)
CL VCL 0 84p
SPRE VPRE VCL SW1 0 swm
VCHG VCL04 0 0.4
VSW1 SW1 0 PWL(0 0 8u 0 8.001u 1)
VSW2 SW2 0 PWL(0 1 8u 1 8.001u 0)
SCHG2 VCL VCL04 SW2 0 swc
.model swm sw vt=0.5 vh=0.01 ron=2k roff=1e12
.model swc sw vt=0.5 vh=0.01 ron=100 roff=1e12
* 50 fC kicks into VHALF at 50 MHz (1 mA x 50 ps), from 28 us
IK VHALF 0 PULSE(0 1m 28u 10p 10p 40p 20n)

* ---------------- a second copy of the bias whose outputs go into one swept source (DC sweep)
XBS VDD 0 0 JS1 JS2 JS3 JS4 JS5 VHS VPS VDDY 0 bias
VS1 JS1 VPIN 0
VS2 JS2 VPIN 0
VS3 JS3 VPIN 0
VS4 JS4 VPIN 0
VS5 JS5 VPIN 0
VPIN VPIN 0 0.7

* ---------------- crystal squarer: two copies, crystal mean at VDD/2 + 80 mV and - 80 mV (crystal
* ---------------- duties of ~45 % and ~55 % at a VDD/2 threshold); duty is the worse of the two
* 1.0 Vpp 50 MHz; the crystal stops at 0.6 us (amplitude decays with tau 50 ns)
BXH XH 0 V = {vdd}/2 + 0.08 + 0.5*sin(2*pi*50e6*time)*(time < 0.6e-6 ? 1 : exp(-(time-0.6e-6)/50e-9))
BXL XL 0 V = {vdd}/2 - 0.08 + 0.5*sin(2*pi*50e6*time)*(time < 0.6e-6 ? 1 : exp(-(time-0.6e-6)/50e-9))
XXH XH CKH VDDX 0 xbuf
XXL XL CKL VDD 0 xbuf
CKH CKH 0 20f
CKL CKL 0 20f
* input admittance (AC): a third copy on a plain source at VDD/2
VXA XA 0 DC {vdd/2} AC 1
XXA XA CKA VDD 0 xbuf
CKA CKA 0 20f

.option method=trap
.control
set num_threads=1
* ---- DC operating point: the second copy's outputs at 0.7 V
op
let ib_vco_ua = i(VS1)*1e6
let ib_dbl_ua = i(VS2)*1e6
let ib_int_ua = i(VS3)*1e6
let ib_cp_ua = i(VS4)*1e6
let ib_fll_ua = i(VS5)*1e6
print ib_vco_ua ib_dbl_ua ib_int_ua ib_cp_ua ib_fll_ua
* ---- input capacitance of the crystal squarer at 50 MHz
ac lin 1 50meg 50meg
let xbuf_cin_ff = -imag(i(VXA))/(2*pi*50e6)*1e15
let xbuf_rin_kohm = -1/real(i(VXA))*1e-3
print xbuf_cin_ff xbuf_rin_kohm
* ---- output compliance: the pins swept 0.4..1.2 V; (max - min) / I(0.7 V)
dc VPIN 0.4 1.2 0.02
let j1 = i(VS1)
let j2 = i(VS2)
let j3 = i(VS3)
let j4 = i(VS4)
let j5 = i(VS5)
let ib_vco_dev_pct = (vecmax(j1) - vecmin(j1))/(op1.ib_vco_ua*1e-6)*100
let ib_dbl_dev_pct = (vecmax(j2) - vecmin(j2))/(op1.ib_dbl_ua*1e-6)*100
let ib_int_dev_pct = (vecmax(j3) - vecmin(j3))/(op1.ib_int_ua*1e-6)*100
let ib_cp_dev_pct = (vecmax(j4) - vecmin(j4))/(op1.ib_cp_ua*1e-6)*100
let ib_fll_dev_pct = (vecmax(j5) - vecmin(j5))/(op1.ib_fll_ua*1e-6)*100
print ib_vco_dev_pct ib_dbl_dev_pct ib_int_dev_pct ib_cp_dev_pct ib_fll_dev_pct

* ---- transient 1: the crystal squarer, 50 ps steps (400 a crystal cycle). The crystal's
* rising mean crossings fall at whole multiples of 20 ns; the edges after 400 ns are measured.
tran 5p 1u 0 50p
let vd = v(VDD)[0]
let vh = vd/2
meas tran rh1 when v(CKH)=$&vh rise=1 td=400n > /dev/null
meas tran rl1 when v(CKL)=$&vh rise=1 td=400n > /dev/null
let tdh = rh1 + 1n
let tdl = rl1 + 1n
meas tran fh1 when v(CKH)=$&vh fall=1 td=$&tdh > /dev/null
meas tran rh2 when v(CKH)=$&vh rise=1 td=$&tdh > /dev/null
meas tran fl1 when v(CKL)=$&vh fall=1 td=$&tdl > /dev/null
meas tran rl2 when v(CKL)=$&vh rise=1 td=$&tdl > /dev/null
meas tran ixh avg i(VMX) from=0.2u to=0.6u > /dev/null
meas tran tlh when v(CKH)=$&vh cross=last > /dev/null
meas tran tll when v(CKL)=$&vh cross=last > /dev/null
meas tran trl when v(CKH)=$&vh rise=last > /dev/null
meas tran tfl when v(CKH)=$&vh fall=last > /dev/null
let dh = (fh1 - rh1)/(rh2 - rh1)*100
let dl = (fl1 - rl1)/(rl2 - rl1)*100
let xbuf_duty_pct = dh
if abs(dl-50) > abs(dh-50)
  let xbuf_duty_pct = dl
end
let xbuf_delay_ps = max(rh1 - 400n, rl1 - 400n)*1e12
let xbuf_power_mw = ixh*vd*1e3
* the crystal dies at 0.6 us: its last CLK_XTAL edge after that, the last pulse's width (no runts)
let xbuf_stop_ns = (max(tlh, tll) - 0.6e-6)*1e9
let xbuf_last_pulse_ns = abs(tfl - trl)*1e9
print xbuf_duty_pct xbuf_delay_ps xbuf_power_mw xbuf_stop_ns xbuf_last_pulse_ns
let xbuf_duty_hi_pct = dh
let xbuf_duty_lo_pct = dl
print xbuf_duty_hi_pct xbuf_duty_lo_pct

* ---- transient 2: bias start-up (EN at 0.5 us), the 84 pF preset at 8 us, PSEL steps at
* 13, 18 and 23 us, 50 fC kicks into VHALF from 28 us
tran 2n 31u 0 10n
let vd = v(VDD)[0]
let ivmb = -i(VMB)
meas tran ioff avg ivmb from=0.3u to=0.45u > /dev/null
let ia1 = (v(IB1) - v(IB1D))/100
meas tran fa find ia1 at=7.9u > /dev/null
let ia2 = (v(IB2) - v(IB2D))/100
meas tran fb find ia2 at=7.9u > /dev/null
let ia3 = (v(IB3) - v(IB3D))/100
meas tran fc find ia3 at=7.9u > /dev/null
let ia4 = (v(IB4) - v(IB4D))/100
meas tran fd find ia4 at=7.9u > /dev/null
let ia5 = (v(IB5) - v(IB5D))/100
meas tran fe find ia5 at=7.9u > /dev/null
meas tran vhalf_v find v(VHALF) at=7.9u > /dev/null
meas tran vpre0_v find v(VPRE) at=12.9u > /dev/null
meas tran vpre1_v find v(VPRE) at=17.9u > /dev/null
meas tran vpre2_v find v(VPRE) at=22.9u > /dev/null
meas tran vpre3_v find v(VPRE) at=27.9u > /dev/null
meas tran ibias avg ivmb from=6u to=7.9u > /dev/null
meas tran vdia find v(IB1D) at=7.9u > /dev/null
meas tran vdib find v(IB2D) at=7.9u > /dev/null
meas tran vhm0 avg v(VHALF) from=26u to=27.9u > /dev/null
meas tran vhm1 avg v(VHALF) from=30u to=31u > /dev/null
meas tran vhmax max v(VHALF) from=30u to=31u > /dev/null
meas tran vhmin min v(VHALF) from=30u to=31u > /dev/null
* off_ua: EN low; power_mw: outputs into the diodes, PSEL = 00
let off_ua = ioff*1e6
let ib_vco_diode_ua = fa*1e6
let ib_dbl_diode_ua = fb*1e6
let v_ib_vco_diode_v = vdia
let v_ib_dbl_diode_v = vdib
let power_mw = ibias*vd*1e3
let vhalf_kick_mv = (vhmax - vhmin)*1e3
let vhalf_shift_mv = (vhm1 - vhm0)*1e3
* settling: the last time point inside a window that is out of its band (vector masks, no
* measure that may fail)
let tt = time
let err = abs(ia1/fa - 1)
let err = max(err, abs(ia2/fb - 1))
let err = max(err, abs(ia3/fc - 1))
let err = max(err, abs(ia4/fd - 1))
let err = max(err, abs(ia5/fe - 1))
let m = (tt lt 7.9e-6) * (err gt 0.01)
let startup_us = (vecmax(m*tt) - 0.5e-6)*1e6
let m = (tt lt 7.9e-6) * (abs(v(VHALF) - vhalf_v) gt 1e-3)
let vhalf_settle_us = (vecmax(m*tt) - 0.5e-6)*1e6
let m = (tt gt 8e-6) * (tt lt 12.9e-6) * (abs(v(VPRE) - vpre0_v) gt 1e-3)
let s0 = vecmax(m*tt) - 8e-6
let m = (tt gt 13e-6) * (tt lt 17.9e-6) * (abs(v(VPRE) - vpre1_v) gt 1e-3)
let s1 = vecmax(m*tt) - 13e-6
let m = (tt gt 18e-6) * (tt lt 22.9e-6) * (abs(v(VPRE) - vpre2_v) gt 1e-3)
let s2 = vecmax(m*tt) - 18e-6
let m = (tt gt 23e-6) * (tt lt 27.9e-6) * (abs(v(VPRE) - vpre3_v) gt 1e-3)
let s3 = vecmax(m*tt) - 23e-6
let vpre_settle_us = max(max(s1, s2), s3)*1e6
let vpre_preset_us = s0*1e6
let m = (tt gt 8e-6) * (tt lt 27.9e-6)
let vhalf_preset_mv = vecmax(m*abs(v(VHALF) - vhalf_v))*1e3
* a settling time that is not positive means the band was never left: nothing was measured
if startup_us <= 0
  echo "Error: startup_us not measured (currents never out of their 1 % band)"
  quit 1
end
if min(min(s0, s1), min(s2, s3)) <= 0
  echo "Error: vpre settling not measured (VPRE never left its 1 mV band after a step)"
  quit 1
end
let vhalf_settle_us = max(vhalf_settle_us, 0)
print off_ua power_mw vhalf_v vpre0_v vpre1_v vpre2_v vpre3_v vhalf_kick_mv vhalf_shift_mv
print startup_us vhalf_settle_us vpre_settle_us vpre_preset_us vhalf_preset_mv
print ib_vco_diode_ua ib_dbl_diode_ua v_ib_vco_diode_v v_ib_dbl_diode_v
.endc
.end
