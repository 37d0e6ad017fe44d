sscp bench: pump gain K_d for each G code, ripple on the real filter, leakage, power; lpf preset
* ------------------------------------------------------------------------------------------
* sscp.sp -- detector and pump: K_d, ripple, leakage; lpf preset
* ------------------------------------------------------------------------------------------
* Time steps: 5 ps (62 a 3.2 GHz period): the pump's charge a cycle agreed within 0.03 % between
* 1.5, 3 and 5 ps steps (exploratory runs at tt); the sampling instant is the sspd bench's.
.options method=trap
.param fref=100e6 fofs={fref/8} fosc={32*fref + fofs} phd=0 tdr=2n thi=2.5n
.param g1=0 g0=1 vct=0.9 rsrc=1m en=1 amp=0.5 refon=1 pron=0 vpre=0.9
.csparam vddc={vdd}
.csparam fref_c={fref}
.csparam tdr_c={tdr}

V1 VDD 0 {vdd}
* IB's own supply: the bias block's power, not the cell's
V3 VDDI 0 {vdd}
Vop tp 0 DC 0.9 sin(0.9 {amp} {fosc} 0 0 {phd})
Von tn 0 DC 0.9 sin(0.9 {-amp} {fosc} 0 0 {phd})
Rop tp VCOP 100
Ron tn VCON 100
Vref REF 0 pulse(0 {vdd*refon} {tdr} 60p 60p {thi-60p} {1/fref})
Ven EN 0 {vdd*en}
Vg1 G1 0 {vdd*g1}
Vg0 G0 0 {vdd*g0}
Iib VDDI IB 20u
XD VCOP VCON REF EN G1 G0 IB VCP SP SN PULSE VDD 0 sspd_cp
* the pump's current through Vm; VCTRL held through rsrc = 1 mohm, or on the real lpf (1 Tohm, .ic)
Vm VCP VCTRL 0
Rsrc VCTRL vsrc {rsrc}
Vc vsrc 0 {vct}
XL VCTRL PRESET VPRE 0 lpf
Vpre VPRE 0 {vpre}
Vpr PRESET 0 pwl(0 0 10n 0 10.1n {vdd*pron})
.ic v(VCTRL)={vct} v(xl.nz)={vct}

.control
set num_threads=1
* .csparam vectors do not survive a reset: keep them in variables
set s_vdd = "$&vddc"
set s_fref = "$&fref_c"
let T = 1/fref_c
* REF's first rising edge at VDD/2 (ideal source: tdr plus half its 60 ps edge)
let t0 = tdr_c + 30p
set s_t0 = "$&t0"
set s_T = "$&T"
let half = vddc/2
set s_half = "$&half"

* ==== 1. coarse turn, G = 01, VCTRL 0.9 V: the oscillator fref/8 above 32*fref, 45 degrees a cycle;
* ==== the lock point where the charge a cycle falls through zero, interpolated
let tstop = t0 + 10*T
tran 1p $&tstop 0 5p
let q = vector(10)
let k = 1
while k < 10
  let tx = $s_t0 + k*$s_T - 1n
  let ty = tx + $s_T
  unlet qq
  meas tran qq integ i(vm) from=$&tx to=$&ty > /dev/null
  let q[k] = qq
  let k = k + 1
end
let kx = -1
let nx = 0
let k = 1
while k < 9
  if q[k] > 0
    if q[k+1] <= 0
      let kx = k
      let nx = nx + 1
    end
  end
  let k = k + 1
end
if nx <> 1
  echo "sscp bench: the pump's charge does not fall through zero exactly once over a turn"
  print q
  quit 1
end
let js = kx + q[kx]/(q[kx] - q[kx+1])
* the oscillator's phase (turns) at REF's edge: it steps 1/8 turn a cycle
let fc = 32*$s_fref + $s_fref/8
let ulock = fc*$s_t0 + js/8
let ulock = ulock - floor(ulock)
set s_ulock = "$&ulock"

* ==== 2. fine sweeps: cycles 1, 2, 3 at ulock - 1/64, ulock, ulock + 1/64 turn (fref/64 offset),
* ==== G = 00..11 at 0.9 V, 01 at 0.4 and 1.4 V; K_d the mean current's slope per radian of
* ==== oscillator lag (positive: a late oscillator raises VCTRL)
setplot const
compose cg1 values 0 0 1 1 0 0
compose cg0 values 0 1 0 1 1 1
compose cvc values 0.9 0.9 0.9 0.9 0.4 1.4
let kdv = vector(6)
let i2v = vector(6)
let ff = 32*$s_fref + $s_fref/64
let uf = ff*($s_t0 + 2*$s_T)
let uf = uf - floor(uf)
let phf = 360*($s_ulock - uf)
set s_phf = "$&phf"
let fo = $s_fref/64
set s_fo = "$&fo"
let ic = 0
while ic < 6
  setplot const
  let xg1 = cg1[ic]
  let xg0 = cg0[ic]
  let xvc = cvc[ic]
  set s_g1 = "$&xg1"
  set s_g0 = "$&xg0"
  set s_vc = "$&xvc"
  alterparam g1=$s_g1
  alterparam g0=$s_g0
  alterparam vct=$s_vc
  alterparam fofs=$s_fo
  alterparam phd=$s_phf
  reset
  let tstop = $s_t0 + 4*$s_T
  tran 1p $&tstop 0 5p
  let qf = vector(4)
  let k = 1
  while k < 4
    let tx = $s_t0 + k*$s_T - 1n
    let ty = tx + $s_T
    unlet qq
    meas tran qq integ i(vm) from=$&tx to=$&ty > /dev/null
    let qf[k] = qq
    let k = k + 1
  end
  * average current (A) per radian of oscillator lag: the phase steps 2*pi/64 a cycle
  let kd = (qf[1] - qf[3])/$s_T/(2*2*pi/64)
  let i2 = qf[2]/$s_T
  set s_kd = "$&kd"
  set s_i2 = "$&i2"
  if ic eq 1
    let tx = $s_t0 + $s_T
    let ty = $s_t0 + 4*$s_T
    meas tran ipw avg i(v1) from=$&tx to=$&ty > /dev/null
    set s_ipw = "$&ipw"
  end
  setplot const
  let kdv[ic] = $s_kd
  let i2v[ic] = $s_i2
  let ic = ic + 1
end
setplot const
let kd_ua_per_rad_g0 = kdv[0]*1e6
let kd_ua_per_rad_g1 = kdv[1]*1e6
let kd_ua_per_rad_g2 = kdv[2]*1e6
let kd_ua_per_rad_g3 = kdv[3]*1e6
let kd_ua_per_rad_g1_0v4 = kdv[4]*1e6
let kd_ua_per_rad_g1_1v4 = kdv[5]*1e6
let power_mw = -$s_ipw*$s_vdd*1e3

* ==== 3. ripple on the real lpf, in lock, at VCTRL 0.9, 0.4 and 1.4 V (G = 01): the fifth cycle
* ==== less its linear drift; pump_ripple_mv its largest 100 MHz amplitude (the spur budget's 3 mV),
* ==== pump_drift_mv the largest drift (a residual of the phase estimate)
alterparam g1=0
alterparam g0=1
alterparam fofs=0
alterparam rsrc=1e12
setplot const
let rip = 0
let ripp = 0
let drift = 0
compose rcfg values 1 4 5
let ir = 0
while ir < 3
  setplot const
  let icf = rcfg[ir]
  let xvc = cvc[icf]
  set s_vc = "$&xvc"
  * zero-charge phase: the current falls by kd per radian of phase advance
  let u0 = $s_ulock + i2v[icf]/kdv[icf]/(2*pi)
  let u32 = 32*$s_fref*$s_t0
  let ph0 = 360*(u0 - u32)
  let ph0 = ph0 - 360*floor(ph0/360)
  set s_ph0 = "$&ph0"
  alterparam vct=$s_vc
  alterparam phd=$s_ph0
  reset
  let tstop = $s_t0 + 5*$s_T
  tran 1p $&tstop 0 5p
  let ta = $s_t0 + 4*$s_T - 0.5n
  let tb = ta + $s_T
  meas tran va find v(vctrl) at=$&ta > /dev/null
  meas tran vb find v(vctrl) at=$&tb > /dev/null
  * VCTRL less its linear drift over the cycle; its 100 MHz component and peak-to-peak
  let vdet = v(vctrl) - (va + (time - ta)*(vb - va)/$s_T)
  let vcs = vdet*cos(2*pi*$s_fref*time)
  let vsn = vdet*sin(2*pi*$s_fref*time)
  meas tran a1 integ vcs from=$&ta to=$&tb > /dev/null
  meas tran b1 integ vsn from=$&ta to=$&tb > /dev/null
  meas tran rmax max vdet from=$&ta to=$&tb > /dev/null
  meas tran rmin min vdet from=$&ta to=$&tb > /dev/null
  let r1 = 2*sqrt(a1^2 + b1^2)/$s_T*1e3
  let rpp = (rmax - rmin)*1e3
  let dft = abs(vb - va)*1e3
  set s_r1 = "$&r1"
  set s_rpp = "$&rpp"
  set s_dft = "$&dft"
  setplot const
  let rip = rip + ($s_r1 gt rip)*($s_r1 - rip)
  let ripp = ripp + ($s_rpp gt ripp)*($s_rpp - ripp)
  let drift = drift + ($s_dft gt drift)*($s_dft - drift)
  let ir = ir + 1
end
set s_rip = "$&rip"
set s_ripp = "$&ripp"
set s_drift = "$&drift"

* ==== 4. leakage, DC, EN low, REF and the tank still; the lpf with PRESET low, VPRE 0.9 V
alterparam en=0
alterparam amp=0
alterparam refon=0
alterparam fofs=0
alterparam phd=0
alterparam rsrc=1m
setplot const
let lk = 0
let lkl = 0
foreach lv 0.4 0.9 1.4
  alterparam vct=$lv
  reset
  op
  let ip = abs(i(vm))*1e9
  let il = abs(i(vm) - i(vc))*1e9
  set s_ip = "$&ip"
  set s_il = "$&il"
  setplot const
  let lk = lk + ($s_ip gt lk)*($s_ip - lk)
  let lkl = lkl + ($s_il gt lkl)*($s_il - lkl)
end
set s_lk = "$&lk"
set s_lkl = "$&lkl"

* ==== 5. preset of the lpf (tank, REF and pump still; EN low): 0.4 -> 1.05 V and 1.4 -> 0.75 V,
* ==== until VCTRL and C1's top stay within 5 mV of VPRE (the slower of the two)
alterparam rsrc=1e12
alterparam pron=1
alterparam vct=0.4
alterparam vpre=1.05
reset
tran 1n 5u 0 5n
let e = (abs(v(vctrl) - 1.05) gt 5m) + (abs(v(xl.nz) - 1.05) gt 5m)
let tlast = vecmax((e gt 0)*time)
let pr1 = (tlast - 10n)*1e6
set s_pr1 = "$&pr1"
alterparam vct=1.4
alterparam vpre=0.75
reset
tran 1n 5u 0 5n
let e = (abs(v(vctrl) - 0.75) gt 5m) + (abs(v(xl.nz) - 0.75) gt 5m)
let tlast = vecmax((e gt 0)*time)
let pr2 = (tlast - 10n)*1e6
set s_pr2 = "$&pr2"
setplot const
let preset_us = $s_pr1
if $s_pr2 > $s_pr1
  let preset_us = $s_pr2
end
if preset_us > 4.5
  echo "sscp bench: the preset has not settled within the 5 us run"
  quit 1
end

setplot const
let pump_ripple_mv = $s_rip
let pump_ripple_pp_mv = $s_ripp
let pump_drift_mv = $s_drift
let leak_na = $s_lk
let lpf_leak_na = $s_lkl
print kd_ua_per_rad_g0 kd_ua_per_rad_g1 kd_ua_per_rad_g2 kd_ua_per_rad_g3
print kd_ua_per_rad_g1_0v4 kd_ua_per_rad_g1_1v4
print pump_ripple_mv pump_ripple_pp_mv pump_drift_mv leak_na lpf_leak_na preset_us power_mw
.endc
.end
