lockdet bench: the window's thresholds about the pump's balance point, PHOK's timing, power
* ------------------------------------------------------------------------------------------
* lockdet.sp -- phase-lock flag bench: window, balance point, timing, power
* ------------------------------------------------------------------------------------------
* The held d of each cycle is read 2.2 ns after REF's rise (at the lockdet's pins), PHOK 9 ns
* after it; every figure is in the held d, not in the levels'.
.options method=trap
.param fref=100e6 tdr=2n thl=2.4n thh=4.1n run=1
.param dcen=-0.013 dl0c=-0.250 du0c=0.030 dstc=0.035 vct=0.9
.param dl0={dl0c} du0={du0c} dst={dstc} nl=8 nu=8
.csparam vddc={vdd}
.csparam fref_c={fref}
.csparam tdr_c={tdr}
.csparam dl0c_c={dl0c}
.csparam du0c_c={du0c}
.csparam dstc_c={dstc}

.subckt refdrv IN OUT VDD VSS
* pre-driver and driver, as the doubler's last two inverters
XP1 m IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1
XN1 m IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XP2 OUT m VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2
XN2 OUT m VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1
.ends refdrv

V1 VDD 0 {vdd}
V3 VDDI 0 {vdd}
V4 VDDL 0 {vdd}

* ---- REF: cycle index k from the first ideal rise, time within the cycle, high time (2.4 ns, the
* ---- doubler's shortest, unless stated); through the doubler's output stage into 60 fF
Bk kk 0 V = floor((time - ({tdr}))*({fref}))
Btc tcy 0 V = (time - ({tdr})) - v(kk)/({fref})
Bth thv 0 V = (v(kk) > ({nl+nu+2.5})) ? ({thh}) : ({thl})
Bri ri 0 V = max(0, min(1, min(v(tcy)/60p, (v(thv) - v(tcy))/60p)))*({run*vdd})
XR ri REF VDDI 0 refdrv
Cr REF 0 60f

* ---- the tank's levels: d of the cycle kn to be held (dn) from 7 ns after the rise before
* ---- it (in the track, after the longest hold), ramped over 100 ps (fr) from the last
* ---- cycle's (dp); 0.9 V +- d/2 through 100 ohm (half the tank's R_p). Levels, not the tank's
* ---- sine, so the held d follows the level alone, not the sampling instant (with the sine, an
* ---- exploratory run at tt, the pump's balance point read within 4 mV of this bench's); SP/SN
* ---- float in the hold and take the kicks of the switches and their loads
Bkn kn 0 V = floor((time - ({tdr}) - 7n)*({fref})) + 1
Bkp kp 0 V = v(kn) - 1
Bfr fr 0 V = min(1, ((time - ({tdr}) - 7n)*({fref}) - v(kn) + 1)/(100p*({fref})))
Bdn dn 0 V = (v(kn) < 0.5) ? ({dcen}) : (v(kn) < ({nl+0.5})) ? ({dl0}) + (v(kn) - 1)*({dst})
+ : (v(kn) < ({nl+nu+0.5})) ? ({du0}) + (v(kn) - ({nl+1}))*({dst})
+ : (abs(v(kn) - ({nl+nu+1}) - 4*floor((v(kn) - ({nl+nu+0.5}))/4) - 1) < 0.5) ? -0.55
+ : (abs(v(kn) - ({nl+nu+1}) - 4*floor((v(kn) - ({nl+nu+0.5}))/4) - 3) < 0.5) ? 0.45 : ({dcen})
Bdp dp 0 V = (v(kp) < 0.5) ? ({dcen}) : (v(kp) < ({nl+0.5})) ? ({dl0}) + (v(kp) - 1)*({dst})
+ : (v(kp) < ({nl+nu+0.5})) ? ({du0}) + (v(kp) - ({nl+1}))*({dst})
+ : (abs(v(kp) - ({nl+nu+1}) - 4*floor((v(kp) - ({nl+nu+0.5}))/4) - 1) < 0.5) ? -0.55
+ : (abs(v(kp) - ({nl+nu+1}) - 4*floor((v(kp) - ({nl+nu+0.5}))/4) - 3) < 0.5) ? 0.45 : ({dcen})
Bsp spx 0 V = 0.9 + (v(dp) + v(fr)*(v(dn) - v(dp)))/2*({run})
Bsn snx 0 V = 0.9 - (v(dp) + v(fr)*(v(dn) - v(dp)))/2*({run})
Vsp spx spa DC 0 AC 1
Vsn snx sna DC 0 AC 0
Rsp spa VCOP 100
Rsn sna VCON 100

* ---- the detector and pump, VCTRL through Vm (0.9 V, the middle of the lock range); the lockdet
Ven EN 0 {vdd*run}
Vg1 G1 0 0
Vg0 G0 0 {vdd}
Iib VDDI IB 20u
XD VCOP VCON REF EN G1 G0 IB VCP SP SN PULSE VDD 0 sspd_cp
Vm VCP VCTRL 0
Vc VCTRL 0 {vct}
* the lockdet, through 0 V sources that read its input current
Vlp SP SPL 0
Vln SN SNL 0
XL SPL SNL REF PHOK VDDL 0 lockdet

.control
set num_threads=1
* .csparam vectors do not survive a reset: keep them in variables
set s_vdd = "$&vddc"
let T = 1/fref_c
set s_T = "$&T"
let half = vddc/2
set s_half = "$&half"
let t0 = tdr_c
set s_t0 = "$&t0"
set s_dl0c = "$&dl0c_c"
set s_du0c = "$&du0c_c"
set s_dstc = "$&dstc_c"
save v(ref) v(phok) i(vm) i(v4) v(sp) v(sn)

* ==== 1. coarse: a centre cycle (-13 mV), then 35 mV steps over -250..-5 mV and +30..+275 mV
* ==== (8 cycles each); PHOK rises once over the first ramp and falls once over the second
let ncyc = 17
let tstop = $s_t0 + ncyc*$s_T
tran 2p $&tstop 0 20p
meas tran r0 when v(ref)=$s_half rise=1 > /dev/null
set s_r0 = "$&r0"
let p = vector(ncyc)
let q = vector(ncyc)
let hd = vector(ncyc)
let vdif = v(sp) - v(sn)
let k = 0
while k < ncyc
  let tx = $s_r0 + k*$s_T + 9n
  unlet pp
  meas tran pp find v(phok) at=$&tx > /dev/null
  let p[k] = pp gt $s_half
  let tx = $s_t0 + k*$s_T - 1n
  let ty = tx + $s_T
  unlet qq
  meas tran qq integ i(vm) from=$&tx to=$&ty > /dev/null
  let q[k] = qq
  let tx = $s_r0 + k*$s_T + 2.2n
  unlet hh
  meas tran hh find vdif at=$&tx > /dev/null
  let hd[k] = hh
  let k = k + 1
end
* balance_mv: the held d where the pump's charge a cycle (from 1 ns before REF's rise) is zero;
* least squares over the 16 ramp cycles (the pump is linear to +-0.5 V), at VCTRL 0.9 V
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 1
while k < 17
  let dk = hd[k]
  let sx = sx + dk
  let sy = sy + q[k]
  let sxx = sxx + dk*dk
  let sxy = sxy + dk*q[k]
  let k = k + 1
end
let slope = (16*sxy - sx*sy)/(16*sxx - sx*sx)
let icpt = (sy - slope*sx)/16
let bal = -icpt/slope
set s_bal = "$&bal"
* coarse brackets: the last step before each switch
let klo = -1
let khi = -1
let nsw = 0
let k = 2
while k < 9
  if p[k] <> p[k-1]
    let nsw = nsw + 1
    let klo = k - 1
  end
  let k = k + 1
end
if p[1] > 0.5 or p[8] < 0.5 or nsw <> 1
  echo "lockdet bench: PHOK does not rise exactly once over the coarse lower ramp"
  echo "PHOK a cycle: $&p"
  quit 1
end
let nsw = 0
let k = 10
while k < 17
  if p[k] <> p[k-1]
    let nsw = nsw + 1
    let khi = k - 1
  end
  let k = k + 1
end
if p[9] < 0.5 or p[16] > 0.5 or nsw <> 1
  echo "lockdet bench: PHOK does not fall exactly once over the coarse upper ramp"
  echo "PHOK a cycle: $&p"
  quit 1
end
let hlo0 = hd[klo]
let hlo1 = hd[klo+1]
let hhi0 = hd[khi]
let hhi1 = hd[khi+1]
set s_hlo0 = "$&hlo0"
set s_hlo1 = "$&hlo1"
set s_hhi0 = "$&hhi0"
set s_hhi1 = "$&hhi1"
let blo = $s_dl0c + (klo - 1)*$s_dstc
let bhi = $s_du0c + (khi - 9)*$s_dstc
let b2lo = blo + 0.003
let b2hi = bhi + 0.003
set s_blo = "$&blo"
set s_bhi = "$&bhi"
set s_b2lo = "$&b2lo"
set s_b2hi = "$&b2hi"

* ==== 2. fine: a centre cycle, five 7 mV steps inside each bracket, then centre, -0.55 V, centre,
* ==== +0.45 V (the last two with REF high 4.1 ns, the doubler's longest): high, low, high, low.
* ==== Thresholds: midpoints of the held d between which PHOK switches; in rad from the balance
* ==== point at the in-loop 0.9 V/rad (R21); power_mw over the first eleven cycles
alterparam dl0=$s_b2lo
alterparam du0=$s_b2hi
alterparam dst=0.007
alterparam nl=5
alterparam nu=5
reset
let ncyc = 15
let tstop = $s_t0 + ncyc*$s_T
tran 2p $&tstop 0 20p
meas tran r0 when v(ref)=$s_half rise=1 > /dev/null
set s_r0 = "$&r0"
let p = vector(ncyc)
let hd = vector(ncyc)
let vdif = v(sp) - v(sn)
let k = 0
while k < ncyc
  let tx = $s_r0 + k*$s_T + 9n
  unlet pp
  meas tran pp find v(phok) at=$&tx > /dev/null
  let p[k] = pp gt $s_half
  let tx = $s_r0 + k*$s_T + 2.2n
  unlet hh
  meas tran hh find vdif at=$&tx > /dev/null
  let hd[k] = hh
  let k = k + 1
end
let tx = $s_r0 - 0.5n
meas tran pinit find v(phok) at=$&tx > /dev/null
let pinit = pinit gt $s_half
* lower: between the last step that reads low and the first that reads high (the coarse
* bracket's cycles where no fine step does)
let h0 = $s_hlo0
let h1 = $s_hlo1
let k = 1
while k < 6
  if p[k] lt 0.5
    let h0 = hd[k]
  end
  let k = k + 1
end
let k = 5
while k > 0
  if p[k] gt 0.5
    let h1 = hd[k]
  end
  let k = k - 1
end
let thr_lo = (h0 + h1)/2
* upper: between the last step that reads high and the first that reads low
let h0 = $s_hhi0
let h1 = $s_hhi1
let k = 6
while k < 11
  if p[k] gt 0.5
    let h0 = hd[k]
  end
  let k = k + 1
end
let k = 10
while k > 5
  if p[k] lt 0.5
    let h1 = hd[k]
  end
  let k = k - 1
end
let thr_hi = (h0 + h1)/2
let nbad = 0
let k = 11
while k < ncyc
  let want = (k - 11 - 2*floor((k - 11)/2)) lt 0.5
  if p[k] <> want
    let nbad = nbad + 1
  end
  let k = k + 1
end
if nbad > 0
  echo "lockdet bench: PHOK misread in the alternating cycles (centre, -0.55 V, centre, +0.45 V)"
  echo "PHOK a cycle: $&p"
  quit 1
end
* PHOK's changes: each one's delay after the preceding REF rise
let nch = abs(p[0] - pinit)
let k = 1
while k < ncyc
  let nch = nch + abs(p[k] - p[k-1])
  let k = k + 1
end
let dmin = 1
let dmax = 0
let n = 1
while n <= nch
  unlet tc
  meas tran tc when v(phok)=$s_half cross=$&n > /dev/null
  let kr = floor((tc - $s_r0)/$s_T)
  let dl = tc - $s_r0 - kr*$s_T
  if dl < dmin
    let dmin = dl
  end
  if dl > dmax
    let dmax = dl
  end
  let n = n + 1
end
let tx = $s_r0
let ty = $s_r0 + 11*$s_T
meas tran ild avg i(v4) from=$&tx to=$&ty > /dev/null
set s_ild = "$&ild"
set s_thlo = "$&thr_lo"
set s_thhi = "$&thr_hi"
set s_dmin = "$&dmin"
set s_dmax = "$&dmax"

* ==== 3. the lockdet's load on SP/SN at 3.2 GHz, REF low (track), SP = SN = 0.9 V
alterparam run=0
reset
ac lin 1 3.2e9 3.2e9
let ysp = imag(i(vlp)/v(sp))
set s_ysp = "$&ysp"
alter vsp acmag = 0
alter vsn acmag = 1
ac lin 1 3.2e9 3.2e9
let ysn = imag(i(vln)/v(sn))
set s_ysn = "$&ysn"

setplot const
let balance_mv = $s_bal*1e3
let thr_lo_mv = $s_thlo*1e3
let thr_hi_mv = $s_thhi*1e3
let thr_lo_rad = ($s_thlo - $s_bal)/0.9
let thr_hi_rad = ($s_thhi - $s_bal)/0.9
let win_inner_rad = thr_hi_rad
let win_outer_rad = -thr_lo_rad
if -thr_lo_rad < thr_hi_rad
  let win_inner_rad = -thr_lo_rad
  let win_outer_rad = thr_hi_rad
end
let phok_delay_min_ns = $s_dmin*1e9
let phok_delay_max_ns = $s_dmax*1e9
let power_mw = -$s_ild*$s_vdd*1e3
let cin_sp_ff = abs($s_ysp)/(2*pi*3.2e9)*1e15
let cin_sn_ff = abs($s_ysn)/(2*pi*3.2e9)*1e15
print balance_mv thr_lo_mv thr_hi_mv thr_lo_rad thr_hi_rad win_inner_rad win_outer_rad
print phok_delay_min_ns phok_delay_max_ns power_mw cin_sp_ff cin_sn_ff
.endc
.end
