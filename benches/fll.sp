* fll: pfd and dzcp, the frequency-locked helper's detector and dead-zone pump
* ------------------------------------------------------------------------------------------
* fll.sp -- pfd and dzcp: pump current, dead zone, INDZ, power
* ------------------------------------------------------------------------------------------
* Max step 50 ps: 200 steps a REF cycle. Measured from the vectors, without meas.

V1 VDD 0 {vdd}
VPF VDDP 0 {vdd}
VDZ VDDZ 0 {vdd}
* IB: the bias's IB_FLL, ideal, from VDD (not in the blocks' power)
IIB VDD IB 20u
VREF REF 0 PULSE(0 {vdd} 2n 50p 50p 2.45n 10n)
VCK CKDIV 0 PULSE(0 {vdd} 0.7n 50p 50p 5n 10.02n)
VEN EN 0 {vdd}
VCT VCTRL 0 PWL(0 0.9 1 0.9)
Xp REF CKDIV UP DN VDDP 0 pfd
Xz UP DN EN IB INDZ VCTRL VDDZ 0 dzcp

.option method=trap
.control
set num_threads=1
* scalars live in the const plot (defined before any analysis); each analysis plot is destroyed
let vdd0 = 0
let leak09 = 0
let leak04 = 0
let leak14 = 0
let iu09 = 0
let iu04 = 0
let iu14 = 0
let id09 = 0
let id04 = 0
let id14 = 0
let qk = vector(131)
let zk = vector(131)
let pwon = 0
let pwpfd = 0
let pwdz = 0
let pwlock = 0
let qth = 2e-15
let kzf = -1
let kzr = -1
let tzf = 1
let tzr = 1

* ---- 1. leakage, EN low, operating point, VCTRL 0.9 V (and 0.4, 1.4 V)
op
let vdd0 = v(vdd)
alter ven dc = 0
op
let leak09 = i(vct)
destroy all
alter @vct[pwl] = [ 0 0.4 1 0.4 ]
op
let leak04 = i(vct)
destroy all
alter @vct[pwl] = [ 0 1.4 1 1.4 ]
op
let leak14 = i(vct)
destroy all
alter ven dc = $&vdd0

* ---- 2. pump current, UP held, then DN held; VCTRL 0.9 / 0.4 / 1.4 V, 40 ns each, averaged over
* ---- the last 10 ns of each step
alter @vct[pwl] = [ 0 0.9 40e-9 0.9 41e-9 0.4 80e-9 0.4 81e-9 1.4 120e-9 1.4 ]
alter @vref[pulse] = [ 0 $&vdd0 1e-9 50e-12 50e-12 1 2 ]
alter @vck[pulse] = [ 0 0 1e-9 50e-12 50e-12 1e-9 2 ]
tran 10p 120n 0 50p
let t = time
let n = length(t)
let ta = t[0,n-2]
let tb = t[1,n-1]
let ia = i(vct)[0,n-2]
let ib = i(vct)[1,n-1]
let w = (ta ge 30n)*(tb le 40n)
let iu09 = mean(w*(ia + ib)/2*(tb - ta))*length(w)/10n
let w = (ta ge 70n)*(tb le 80n)
let iu04 = mean(w*(ia + ib)/2*(tb - ta))*length(w)/10n
let w = (ta ge 110n)*(tb le 120n)
let iu14 = mean(w*(ia + ib)/2*(tb - ta))*length(w)/10n
destroy all
alter @vref[pulse] = [ 0 0 1e-9 50e-12 50e-12 1e-9 2 ]
alter @vck[pulse] = [ 0 $&vdd0 1e-9 50e-12 50e-12 1 2 ]
tran 10p 120n 0 50p
let t = time
let n = length(t)
let ta = t[0,n-2]
let tb = t[1,n-1]
let ia = i(vct)[0,n-2]
let ib = i(vct)[1,n-1]
let w = (ta ge 30n)*(tb le 40n)
let id09 = mean(w*(ia + ib)/2*(tb - ta))*length(w)/10n
let w = (ta ge 70n)*(tb le 80n)
let id04 = mean(w*(ia + ib)/2*(tb - ta))*length(w)/10n
let w = (ta ge 110n)*(tb le 120n)
let id14 = mean(w*(ia + ib)/2*(tb - ta))*length(w)/10n
destroy all

* ---- 3. dead-zone ramp: CKDIV's period 10.02 ns steps the offset (CKDIV's rise minus REF's) by
* ---- 20 ps a cycle, -1.3 .. +1.3 ns (131 cycles); per cycle the charge into VCTRL (10 ns window)
* ---- and INDZ 7 ns after REF's edge (INDZ changes ~1 ns after the later edge)
alter @vct[pwl] = [ 0 0.9 1 0.9 ]
alter @vref[pulse] = [ 0 $&vdd0 2e-9 50e-12 50e-12 2.45e-9 10e-9 ]
alter @vck[pulse] = [ 0 $&vdd0 0.7e-9 50e-12 50e-12 5e-9 10.02e-9 ]
tran 10p 1312n 0 50p
let t = time
let n = length(t)
let ta = t[0,n-2]
let tb = t[1,n-1]
let ia = i(vct)[0,n-2]
let ib = i(vct)[1,n-1]
let dq = (ia + ib)/2*(tb - ta)
let k = 0
while k < 131
  let r = 2n + k*10n
  let w = (ta ge r - 2n)*(tb le r + 8n)
  let qk[k] = mean(w*dq)*length(w)
  let wz = (t ge r + 7n)*(t le r + 7.2n)
  let zk[k] = vecmax(v(indz)*wz)
  let k = k + 1
end
* INDZ's change against REF's rising edge: its fall in the first cycle with a wide UP pulse,
* its rise in the first cycle after the wide DN pulses end
let vh = vdd0/2
let za = v(indz)[0,n-2]
let zb = v(indz)[1,n-1]
let zden = zb - za
let k = 66
while k < 131
  if kzf < 0
    if zk[k] < vh
      let kzf = k
    end
  end
  let k = k + 1
end
let k = 3
while k < 65
  if kzr < 0
    if zk[k] > vh
      if zk[k-1] < vh
        let kzr = k
      end
    end
  end
  let k = k + 1
end
if kzf > 0
  let r = 2n + kzf*10n
  let mz = (za ge vh)*(zb lt vh)*(ta ge r)*(tb le r + 8n)
  let tcz = ta + (vh - za)/(zden + (1 - mz))*(tb - ta)
  let tzf = vecmin(tcz*mz + (1 - mz)) - r
end
if kzr > 0
  let r = 2n + kzr*10n
  let mz = (za lt vh)*(zb ge vh)*(ta ge r)*(tb le r + 8n)
  let tcz = ta + (vh - za)/(zden + (1 - mz))*(tb - ta)
  let tzr = vecmin(tcz*mz + (1 - mz)) - r
end
* power, EN high and pump silent: cycles 60..70 (offsets -100..+100 ps)
let w = (ta ge 600n)*(tb le 710n)
let pa = i(vpf)[0,n-2]
let pb = i(vpf)[1,n-1]
let pwpfd = -mean(w*(pa + pb)/2*(tb - ta))*length(w)/110n*vdd0*1000
let pa = i(vdz)[0,n-2]
let pb = i(vdz)[1,n-1]
let pwdz = -mean(w*(pa + pb)/2*(tb - ta))*length(w)/110n*vdd0*1000
let pwon = pwpfd + pwdz
destroy all

* ---- 4. lock: EN low, offset 0
alter ven dc = 0
alter @vck[pulse] = [ 0 $&vdd0 2e-9 50e-12 50e-12 5e-9 10e-9 ]
tran 10p 42n 0 50p
let t = time
let n = length(t)
let ta = t[0,n-2]
let tb = t[1,n-1]
let w = (ta ge 12n)*(tb le 42n)
let pa = i(vpf)[0,n-2] + i(vdz)[0,n-2]
let pb = i(vpf)[1,n-1] + i(vdz)[1,n-1]
let pwlock = -mean(w*(pa + pb)/2*(tb - ta))*length(w)/30n*vdd0*1000
destroy all

* ---- thresholds from the ramp (cycle k: offset -1.3 ns + k*20 ps; cycle 65 is zero offset).
* t_dz: the offset where the charge reaches qth = 2 fC (4.5 ps of the pump's current),
* interpolated; indz: the middle of the 20 ps step where INDZ first reads low, out from zero
let ok = 1
if zk[65] < vdd0/2
  echo "ERROR: INDZ low at zero offset"
  let ok = 0
end
let tdzu = -1
let izu = -1
let izul = -1
let k = 66
while k < 131
  if tdzu < 0
    if qk[k] > qth
      let o1 = -1.3n + (k - 1)*20p
      let tdzu = o1 + (qth - qk[k-1])/(qk[k] - qk[k-1])*20p
    end
  end
  if izu < 0
    if zk[k] < vdd0/2
      let izu = -1.3n + k*20p - 10p
      let izul = -1.3n + (k - 1)*20p
    end
  end
  let k = k + 1
end
let tdzd = -1
let izd = -1
let izdl = -1
let k = 64
while k > -1
  if tdzd < 0
    if qk[k] < -qth
      let o1 = 1.3n - (k + 1)*20p
      let tdzd = o1 + (qth + qk[k+1])/(-qk[k] + qk[k+1])*20p
    end
  end
  if izd < 0
    if zk[k] < vdd0/2
      let izd = 1.3n - k*20p - 10p
      let izdl = 1.3n - (k + 1)*20p
    end
  end
  let k = k - 1
end
* silent pump (< 2 fC) with INDZ low: must be 0 (cycles 0 and 1 start from the op point)
let nviol = 0
let k = 2
while k < 131
  if abs(qk[k]) < qth
    if zk[k] < vdd0/2
      let nviol = nviol + 1
    end
  end
  let k = k + 1
end
* pump current in a pulse: charge slope over the last 20 cycles of each side (400 ps of offset)
let ipu = (qk[130] - qk[110])/400p
let ipd = (qk[20] - qk[0])/400p

if tdzu < 0
  echo "ERROR: the pump moved no charge up to +1.3 ns"
  let ok = 0
end
if tdzd < 0
  echo "ERROR: the pump moved no charge down to -1.3 ns"
  let ok = 0
end
if izu < 0
  echo "ERROR: INDZ never dropped up to +1.3 ns"
  let ok = 0
end
if izd < 0
  echo "ERROR: INDZ never dropped down to -1.3 ns"
  let ok = 0
end

let x = abs(leak09)*1e9
echo "leak_na = $&x"
let x = abs(leak04)*1e9
let y = abs(leak14)*1e9
if y > x
  let x = y
end
let y = abs(leak09)*1e9
if y > x
  let x = y
end
echo "leak_max_na = $&x"
let x = (abs(iu09) + abs(id09))/2*1e6
echo "i_dz_ua = $&x"
let x = abs(iu09)*1e6
echo "i_up_ua = $&x"
let x = abs(id09)*1e6
echo "i_dn_ua = $&x"
let x = abs(iu04)*1e6
echo "i_up_04_ua = $&x"
let x = abs(id04)*1e6
echo "i_dn_04_ua = $&x"
let x = abs(iu14)*1e6
echo "i_up_14_ua = $&x"
let x = abs(id14)*1e6
echo "i_dn_14_ua = $&x"
let x = abs(ipu)*1e6
echo "i_pulse_up_ua = $&x"
let x = abs(ipd)*1e6
echo "i_pulse_dn_ua = $&x"
echo "pfd_power_mw = $&pwpfd"
echo "dzcp_power_mw = $&pwdz"
echo "pfd_dzcp_power_mw = $&pwon"
echo "pfd_dzcp_lock_power_mw = $&pwlock"
if ok > 0
  let x = tdzu*1e12
  echo "t_dz_up_ps = $&x"
  let x = tdzd*1e12
  echo "t_dz_dn_ps = $&x"
  let x = tdzu*1e12
  if tdzd > tdzu
    let x = tdzd*1e12
  end
  echo "t_dz_ps = $&x"
  let x = izu*1e12
  echo "indz_up_ps = $&x"
  let x = izd*1e12
  echo "indz_dn_ps = $&x"
  let x = izu*1e12
  if izd < izu
    let x = izd*1e12
  end
  echo "indz_ps = $&x"
  let mu = izul - tdzu
  let md = izdl - tdzd
  let x = mu*1e12
  if md < mu
    let x = md*1e12
  end
  echo "indz_margin_ps = $&x"
  echo "indz_silent_low_cycles = $&nviol"
end
if tzf < 0.9
  let x = tzf*1e9
  echo "indz_fall_after_ref_ns = $&x"
else
  echo "ERROR: no INDZ fall found on the UP side"
end
if tzr < 0.9
  let x = tzr*1e9
  echo "indz_rise_after_ref_ns = $&x"
else
  echo "ERROR: no INDZ rise found on the DN side"
end
.endc
.end
