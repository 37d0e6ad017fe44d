* fll_div32: div32's toggle range and power
* ------------------------------------------------------------------------------------------
* fll_div32.sp -- div32's toggle range, input swing, load and power
* ------------------------------------------------------------------------------------------

V1 VDD 0 {vdd}
Vdiv VDDD 0 {vdd}
* the tank: an ideal sine, vdd/2 +- 0.5 V a side, through its ~100 ohm
VP sp 0 SIN({vdd/2} 0.5 3.2G)
VN sn 0 SIN({vdd/2} -0.5 3.2G)
RP sp VCOP 100
RN sn VCON 100
Xdut VCOP VCON CKDIV VDDD 0 div32
* CKDIV's load: pfd clock pin, logic, route
CL CKDIV 0 50f

.option method=trap
.control
set num_threads=1
* loop state lives in the const plot (defined before any analysis); each run's plot is destroyed
let vcm = 0
let vh = 0
let vdd0 = 0
let fmax = 0
let pw32 = -1
let fck32 = -1
let cin32 = -1
let amin = 0
let k = 0
let going = 1
let goamp = 1
op
let vdd0 = v(vdd)
let vcm = vdd0/2
let vh = vdd0/2
destroy all
* ---- sweep: 3.0 -> 4.0 GHz in 0.2 GHz, then 0.25 GHz steps to 6.0 GHz (k < 14), until one fails;
* ---- then at 3.6 GHz the swing a side from 0.4 V down in 50 mV steps (at most 6 runs). A pass:
* ---- two whole CKDIV periods after the first edge each 32 input periods within 0.5 % (31 or 33
* ---- is 3 % off), and CKDIV rail to rail
while k < 20
  let run = 0
  let amp = 0.5
  if k < 14
    if going > 0
      let run = 1
      let f = 3e9 + k*0.2e9
      if k > 5
        let f = 4e9 + (k - 5)*0.25e9
      end
    end
  else
    if goamp > 0
      let run = 1
      let f = 3.6e9
      let amp = 0.4 - (k - 14)*0.05
    end
  end
  if run > 0
    let tin = 1/f
    let ts = tin/50
    let tstop = 140*tin
    let amn = -amp
    alter @vp[sin] = [ $&vcm $&amp $&f ]
    alter @vn[sin] = [ $&vcm $&amn $&f ]
    tran $&ts $&tstop 0 $&ts
    let t = time
    let n = length(t)
    let va = v(ckdiv)[0,n-2]
    let vb = v(ckdiv)[1,n-1]
    let ta = t[0,n-2]
    let tb = t[1,n-1]
    let up = (va lt vh)*(vb ge vh)
    let den = vb - va + (1 - up)
    let tc = ta + (vh - va)/den*(tb - ta)
    let nup = mean(up)*length(up)
    let ok = 0
    if nup >= 4
      * skip the first rising edge (start-up from the power-up state), then take three
      let m0 = up*(ta gt tin)
      let e0 = vecmin(tc*m0 + (1 - m0))
      let m1 = up*(ta gt e0 + 8*tin)
      let e1 = vecmin(tc*m1 + (1 - m1))
      let m2 = up*(ta gt e1 + 8*tin)
      let e2 = vecmin(tc*m2 + (1 - m2))
      let m3 = up*(ta gt e2 + 8*tin)
      let e3 = vecmin(tc*m3 + (1 - m3))
      let p1 = (e2 - e1)/tin
      let p2 = (e3 - e2)/tin
      let w = (ta ge e1)*(tb le e3)
      let vmx = vecmax(v(ckdiv)*(t ge e1)*(t le e3))
      let vmn = vecmin(v(ckdiv)*(t ge e1)*(t le e3) + vdd0*((t lt e1) + (t gt e3)))
      if e3 < 1
        if abs(p1 - 32) < 0.16
          if abs(p2 - 32) < 0.16
            if vmx > 0.9*vdd0
              if vmn < 0.1*vdd0
                let ok = 1
              end
            end
          end
        end
      end
      if ok > 0
        if abs(f - 3.2e9) < 1e6
         if k < 14
          let ia = i(vdiv)[0,n-2]
          let ib = i(vdiv)[1,n-1]
          let qq = mean(w*(ia + ib)/2*(tb - ta))*length(w)
          let pw32 = -qq/(e3 - e1)*vdd0*1000
          let fck32 = 2/(e3 - e1)/1e6
          * load on the tank: the quadrature part of VCOP's current over the 64 input periods
          let ca = cos(2*pi*f*ta)
          let cb = cos(2*pi*f*tb)
          let ipa = i(vp)[0,n-2]
          let ipb = i(vp)[1,n-1]
          let iq = mean(w*(ipa*ca + ipb*cb)/2*(tb - ta))*length(w)*2/(e3 - e1)
          let cin32 = abs(iq)/(2*pi*f*0.5)*1e15
         end
        end
      end
    end
    if k < 14
      if ok > 0
        let fmax = f/1e9
        echo "div32 divides $&f by 32"
      else
        let going = 0
        echo "div32 fails at $&f"
      end
    else
      if ok > 0
        let amin = amp*1000
        echo "div32 divides 3.6 GHz by 32 at $&amp V a side"
      else
        let goamp = 0
        echo "div32 fails at 3.6 GHz at $&amp V a side"
      end
    end
    destroy all
  end
  let k = k + 1
end
if fmax > 0
  echo "div32_fmax_ghz = $&fmax"
  if fmax > 5.9
    echo "note: div32 divides at the top of the sweep (6.0 GHz); its limit is higher"
  end
else
  echo "ERROR: div32 does not divide by 32 at 3.0 GHz"
end
if pw32 > 0
  echo "div32_power_mw = $&pw32"
  echo "div32_ckdiv_mhz = $&fck32"
  echo "div32_cin_ff = $&cin32"
else
  echo "ERROR: div32 does not divide by 32 at 3.2 GHz: no power figure"
end
if amin > 0
  echo "div32_min_swing_mv = $&amin"
else
  echo "ERROR: div32 does not divide 3.6 GHz by 32 at 0.4 V a side"
end
.endc
.end
