sspd bench: sampling instant, detector gain, tank load change, pump pulse and power
* ------------------------------------------------------------------------------------------
* sspd.sp -- detector: sampling instant, gain, tank load, PULSE, power
* ------------------------------------------------------------------------------------------
.options method=trap
.param fref=100e6 fofs={fref/8} fosc={32*fref + fofs} phd=0 tdr=2n thi=2.5n
.param lev=0 refdc=0
.csparam vddc={vdd}
.csparam fref_c={fref}
.csparam tdr_c={tdr}

V1 VDD 0 {vdd}
* IB's own supply, apart from the cell's one (V1): power_mw is the detector's and the pump's
V3 VDDI 0 {vdd}
* ---- tank: 0.9 V +- 0.5 V in antiphase, each side through 100 ohm (half the tank's R_p)
Vop tp 0 DC {0.9+lev} AC 1 sin(0.9 0.5 {fosc} 0 0 {phd})
Von tn 0 DC {0.9-lev} AC 1 180 sin(0.9 -0.5 {fosc} 0 0 {phd})
Rop tp VCOP 100
Ron tn VCON 100
Vref refs 0 pulse(0 {vdd} {tdr} 60p 60p {thi-60p} {1/fref})
Vrdc REF refs {refdc}
Ven EN 0 {vdd}
Vg1 G1 0 0
Vg0 G0 0 {vdd}
* the pump (G1G0 = 01, VCTRL 0.9 V) is SP/SN's real load
Iib VDDI IB 20u
XD VCOP VCON REF EN G1 G0 IB VCTRL SP SN PULSE VDD 0 sspd_cp
Vc VCTRL 0 0.9

.control
set num_threads=1
* .csparam vectors do not survive a reset: keep them in variables
set s_vdd = "$&vddc"
set s_fref = "$&fref_c"
let T = 1/fref_c
set s_T = "$&T"
let half = vddc/2
set s_half = "$&half"
* REF's first rising edge at VDD/2 (ideal source: tdr plus half its 60 ps edge)
let t0 = tdr_c + 30p
set s_t0 = "$&t0"

* ==== 1. coarse turn, 45 degrees a cycle (fref/8 offset; one warm-up cycle, then nine, 3 ps steps):
* ==== the held SP - SN at mid-PULSE falls through zero once a turn, at the lock point (positive
* ==== SP - SN raises VCTRL and the frequency)
let tstop = t0 + 10*T
save v(sp) v(sn) v(pulse)
tran 1p $&tstop 0 3p
meas tran tpr when v(pulse)=$s_half rise=3 > /dev/null
meas tran tpf when v(pulse)=$s_half fall=3 > /dev/null
let tmid = (tpr + tpf)/2 - ($s_t0 + 2*$s_T)
set s_tmid = "$&tmid"
let vdif = v(sp) - v(sn)
let h = vector(10)
let k = 1
while k < 10
  let tk = $s_t0 + k*$s_T + tmid
  unlet hv
  meas tran hv find vdif at=$&tk > /dev/null
  let h[k] = hv
  let k = k + 1
end
let kx = -1
let nx = 0
let k = 1
while k < 9
  if h[k] > 0
    if h[k+1] <= 0
      let kx = k
      let nx = nx + 1
    end
  end
  let k = k + 1
end
if nx <> 1
  echo "sspd bench: held SP - SN does not fall through zero exactly once over a turn"
  print h
  quit 1
end
let js = kx + h[kx]/(h[kx] - h[kx+1])
* the oscillator's phase (turns) at REF's edge: it steps 1/8 turn a cycle
let fc = 32*$s_fref + $s_fref/8
let uc = fc*$s_t0 + js/8
let uc = uc - floor(uc)
* fine run: cycle 4 at uc
let ff = 32*$s_fref + $s_fref/64
set s_ff = "$&ff"
let phf = 360*(uc - ff*$s_t0 - 4/64)
let phf = phf - 360*floor(phf/360)
set s_phf = "$&phf"
let fo = $s_fref/64
set s_fo = "$&fo"

* ==== 2. fine, 5.6 degrees a cycle, cycles 1 .. 7 about the coarse lock point (+- 17 degrees),
* ==== 1.5 ps steps; kpd_v_per_rad per radian of oscillator lag (R8)
alterparam fofs=$s_fo
alterparam phd=$s_phf
reset
let tstop = $s_t0 + 8*$s_T
save v(sp) v(sn) v(vcop) v(vcon) v(tp) v(tn) v(ref) v(pulse) v(xd.ckn) i(v1)
tran 1p $&tstop 0 1.5p
let t0 = $s_t0
let T = $s_T
let half = $s_half

* ---- REF's edges and PULSE in the third cycle
meas tran tr3 when v(ref)=$&half rise=3 > /dev/null
meas tran tf3 when v(ref)=$&half fall=3 > /dev/null
meas tran tpr when v(pulse)=$&half rise=3 > /dev/null
meas tran tpf when v(pulse)=$&half fall=3 > /dev/null
let pulse_ns = (tpf - tpr)*1e9
let pulse_start_ns = (tpr - tr3)*1e9
let pulse_end_ns = (tpf - tr3)*1e9
let pulse_margin_ns = (tf3 - tpf)*1e9
let tmid = (tpr + tpf)/2 - tr3

* ---- power of the cell over cycles 1 .. 7
let ta = t0 + T - 1n
let tb = t0 + 8*T - 1n
meas tran i1 avg i(v1) from=$&ta to=$&tb > /dev/null
let power_mw = -i1*$s_vdd*1e3

* ---- held SP - SN at mid-PULSE of cycles 1 .. 7
let vdif = v(sp) - v(sn)
let h = vector(8)
let k = 1
while k < 8
  let tk = t0 + k*T + tmid
  unlet hv
  meas tran hv find vdif at=$&tk > /dev/null
  let h[k] = hv
  let k = k + 1
end
let kx = -1
let nx = 0
let k = 1
while k < 7
  if h[k] > 0
    if h[k+1] <= 0
      let kx = k
      let nx = nx + 1
    end
  end
  let k = k + 1
end
if nx <> 1
  echo "sspd bench: held SP - SN does not fall through zero once in the fine run"
  print h
  quit 1
end
let hk = h[kx]
let hk1 = h[kx+1]
let js = kx + hk/(hk - hk1)
let kpd_v_per_rad = (hk - hk1)*64/(2*pi)
* the oscillator's phase (turns) at the lock point; VCOP - VCON falls through zero at 0.5
let ph = $s_ff*t0 + js/64 + $s_phf/360
let ph = ph - floor(ph)
let dsrc = (0.5 - ph)/$s_ff
* zero crossings repeat every oscillator period: take the one within half a period of the
* instant the main NMOS switches' gate (xd.ckn, the detector's clock) falls through VDD/2
meas tran tck when v(xd.ckn)=$&half fall=3 > /dev/null
let clock_delay_ps = (tck - tr3)*1e12
* the pins lag the ideal sources by the 100 ohm and the sampler's load: measure it in track
let vsd = v(tp) - v(tn)
let vnd = v(vcop) - v(vcon)
let tl = t0 + 2*T + 5n
meas tran tzs when vsd=0 fall=1 td=$&tl > /dev/null
meas tran tzn when vnd=0 fall=1 td=$&tl > /dev/null
let lag = tzn - tzs
let sd = (dsrc + lag)*1e12
let tosc = 1e12/$s_ff
let sample_delay_ps = sd - tosc*floor((sd - clock_delay_ps)/tosc + 0.5)

set f_sd = "$&sample_delay_ps"
set f_ck = "$&clock_delay_ps"
set f_kpd = "$&kpd_v_per_rad"
set f_pw = "$&pulse_ns"
set f_ps = "$&pulse_start_ns"
set f_pe = "$&pulse_end_ns"
set f_pm = "$&pulse_margin_ns"
set f_pwr = "$&power_mw"

* ==== 3. tank load a side in track and hold, by AC at 3.2 GHz, at VCOP, VCON = 0.9 V +- 0, 0.25,
* ==== 0.5 V: tank_dc_ff the largest track-hold change (the 100 MHz spur budget wants < 1 fF);
* ==== tank_load_ff and tank_rp_kohm (Re(Y), the sampler's loss) at 0.9 V, in track
alterparam fofs=0
alterparam phd=0
setplot const
let w = 2*pi*3.2e9
let dmax = 0
let ctr0 = 0
let rtr0 = 0
foreach lv 0 0.25 0.5
  alterparam lev=$lv
  alterparam refdc=0
  reset
  ac lin 1 3.2e9 3.2e9
  let cpt = imag((v(tp) - v(vcop))/100/v(vcop))/w
  let cnt = imag((v(tn) - v(vcon))/100/v(vcon))/w
  let rpt = 1/real((v(tp) - v(vcop))/100/v(vcop))
  set s_cpt = "$&cpt"
  set s_rpt = "$&rpt"
  set s_cnt = "$&cnt"
  alterparam refdc=$s_vdd
  reset
  ac lin 1 3.2e9 3.2e9
  let cph = imag((v(tp) - v(vcop))/100/v(vcop))/w
  let cnh = imag((v(tn) - v(vcon))/100/v(vcon))/w
  let dp = abs(cph - $s_cpt)*1e15
  let dn = abs(cnh - $s_cnt)*1e15
  let dd = (dp gt dn)*dp + (dp le dn)*dn
  set s_dd = "$&dd"
  setplot const
  let dmax = dmax + ($s_dd gt dmax)*($s_dd - dmax)
  if $lv eq 0
    let ctr0 = $s_cpt*1e15
    let rtr0 = $s_rpt/1e3
  end
end
setplot const
let tank_dc_ff = dmax
let tank_load_ff = ctr0
let tank_rp_kohm = rtr0

let sample_delay_ps = $f_sd
let kpd_v_per_rad = $f_kpd
let clock_delay_ps = $f_ck
let pulse_ns = $f_pw
let pulse_start_ns = $f_ps
let pulse_end_ns = $f_pe
let pulse_margin_ns = $f_pm
let power_mw = $f_pwr
print sample_delay_ps clock_delay_ps kpd_v_per_rad
print tank_dc_ff tank_load_ff tank_rp_kohm
print pulse_ns pulse_start_ns pulse_end_ns pulse_margin_ns
print power_mw
.endc
.end
