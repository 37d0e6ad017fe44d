dblstep: the duty-cycle loop's step response from reset against its linear model (R22)
* ------------------------------------------------------------------------------------------
* dblstep.sp -- DCC loop step response beside its linear model
* ------------------------------------------------------------------------------------------
.include $ROOT/top/doubler.spice

* ---- crystal: 1.0 Vpp sine, duty {duty} at VDD/2, through 200 Ohm into 2 pF
.param dty = {duty}
.param vm = {vdd/2 + 0.5*sin(3.14159265358979*(dty - 0.5))}
V1 VDD 0 {vdd}
Vx xs 0 SIN({vm} 0.5 50MEG 0 0 0)
Rx xs XTAL 200
Cx XTAL 0 2p

* ---- bias block stand-ins
Iidbl VDD ibdbl 20u
Iiint VDD ibint 20u
Vh vh0 0 {vdd/2}
Rh vh0 VHALF 5k
Ch VHALF 0 5p

* ---- from reset: toggle held 30 ns, integrator cleared 60 ns, corrector at VHALF
Vrst RSTN 0 PWL(0 0 30n 0 30.1n {vdd})
Vir INTRST 0 PWL(0 {vdd} 60n {vdd} 60.1n 0)
Vhold HOLD 0 0
xdbl XTAL RSTN HOLD INTRST 0 ibdbl ibint VHALF REF MISS VDD 0 doubler
Cref REF 0 80f
.ic v(xdbl.vc)={vdd/2}
.csparam vddc={vdd}
* the corrector's gain by design
.csparam kdes=1
.option method=trap trtol=1

.control
set num_threads=1
save v(ref) v(xdbl.t) v(xdbl.vc) v(vhalf) v(xdbl.ep) v(xdbl.en) v(xtal)
tran 20p 1.6u 0 100p
let vd = v(xdbl.ep) - v(xdbl.en)
let vcd = v(xdbl.vc) - v(vhalf)

* ---- REF rising edges from 70 ns (one crystal period after the reset ends): 150 edges
let nedge = 150
let te = vector(nedge)
let vt = vector(nedge)
let k = 0
repeat 150
  let kk = k + 1
  let tx = -1
  meas tran tx when v(ref)=0.9 rise=$&kk td=70n > /dev/null
  let te[$&k] = tx
  let tq = tx + 2n
  meas tran vy find v(xdbl.t) at=$&tq > /dev/null
  let vt[$&k] = vy
  if k > 0
    let kp = k - 1
    if te[$&k] <= te[$&kp]
      echo "Error: REF edges missing"
      quit 2
    end
  end
  let k = k + 1
end
* first edge where T rises
let k0 = 0
if vt[0] < 0.9
  let k0 = 1
end

* ---- one point a crystal period: T1 - T2, VC - VHALF and EP - EN at the edge where T rises
let np = 70
let tp = vector(np)
let dtp = vector(np)
let vcp = vector(np)
let vdp = vector(np)
let j = 0
repeat 70
  let ka = k0 + 2*j
  let kb = ka + 1
  let kc = ka + 2
  if vt[$&ka] < 0.9
    echo "Error: T does not alternate with REF"
    quit 2
  end
  let tp[$&j] = te[$&ka]
  let dtp[$&j] = (te[$&kb] - te[$&ka]) - (te[$&kc] - te[$&kb])
  let tq = te[$&ka]
  meas tran vx1 find vcd at=$&tq > /dev/null
  meas tran vx2 find vd at=$&tq > /dev/null
  let vcp[$&j] = vx1
  let vdp[$&j] = vx2
  let j = j + 1
end

* ---- decay: least-squares slope of ln|T1 - T2| over the periods where 20 ps < |T1 - T2| < 2 ns,
* ---- as a whole, above 300 ps (early) and below (late); over each span the loop's own factors:
* ---- k = dVC/d(EP - EN), the slicer's d(T1 - T2)/dVC, the integrator's d(EP - EN)/d(T1 - T2) (I/C)
let sg = dtp[0]/abs(dtp[0])
let spans = vector(3)
let res = vector(12)
let s = 0
repeat 3
  let lo = 20p
  let hi = 2n
  if s = 1
    let lo = 300p
  end
  if s = 2
    let hi = 300p
  end
  let n = 0
  let st = 0
  let sy = 0
  let stt = 0
  let sty = 0
  let ja = -1
  let jb = -1
  let j = 0
  repeat 70
    let x = dtp[$&j]*sg
    if (x > lo) & (x < hi)
      let y = ln(x)
      let tt = tp[$&j]
      let n = n + 1
      let st = st + tt
      let sy = sy + y
      let stt = stt + tt*tt
      let sty = sty + tt*y
      if ja < 0
        let ja = j
      end
      let jb = j
    end
    let j = j + 1
  end
  if n < 4
    echo "Error: fewer than 4 periods in a decay span"
    quit 2
  end
  let slope = (n*sty - st*sy)/(n*stt - st*st)
  let res[$&s] = -1/slope
  let kef = (vcp[$&jb] - vcp[$&ja])/(vdp[$&jb] - vdp[$&ja])
  let gsl = (dtp[$&jb] - dtp[$&ja])/(vcp[$&jb] - vcp[$&ja])
  let sdt = 0
  let j = ja
  repeat 70
    if j < jb
      let sdt = sdt + dtp[$&j]
    end
    let j = j + 1
  end
  let res[3 + $&s] = kef
  let res[6 + $&s] = gsl
  let res[9 + $&s] = (vdp[$&jb] - vdp[$&ja])/sdt
  let s = s + 1
end

* ---- the crystal's slew at VC's crossing, late in the run
let tq = tp[65] - 1n
meas tran tcr when v(xtal)=v(xdbl.vc) rise=1 td=$&tq > /dev/null
let tq1 = tcr - 0.5n
let tq2 = tcr + 0.5n
meas tran x1 find v(xtal) at=$&tq1 > /dev/null
meas tran x2 find v(xtal) at=$&tq2 > /dev/null
let sr = (x2 - x1)/1n

* ---- linear model (the dual-edge doubling thesis, chapter 4): a crystal period moves T1 - T2 by
* ---- the fraction g = |dT/dVC| k I/C of itself, tau = T_xtal/g; the design's values: 4/SR
* ---- (0.155 V/ns), k, 20 uA / 8.8 pF
let txp = 20n
let tau_design_ns = txp/(4/0.155e9*kdes*20u/8.8p)*1e9
let tau_ns = res[0]*1e9
let tau_early_ns = res[1]*1e9
let tau_late_ns = res[2]*1e9
let k_meas = res[3]
let k_early = res[4]
let k_late = res[5]
let gs_ns_per_v = abs(res[6])*1e9
let tau_model_ns = txp/(abs(res[6])*res[3]*abs(res[9]))*1e9
let tau_model_early_ns = txp/(abs(res[7])*res[4]*abs(res[10]))*1e9
let tau_model_late_ns = txp/(abs(res[8])*res[5]*abs(res[11]))*1e9
let ioc_mv_per_ns = abs(res[9])*1e-6
let sr_v_per_ns = sr*1e-9
let gs_design_ns_per_v = 4/sr*1e9
let dt0_ps = dtp[0]*1e12
echo "tau_ns = $&tau_ns"
echo "tau_model_ns = $&tau_model_ns"
echo "tau_design_ns = $&tau_design_ns"
echo "tau_early_ns = $&tau_early_ns"
echo "tau_model_early_ns = $&tau_model_early_ns"
echo "tau_late_ns = $&tau_late_ns"
echo "tau_model_late_ns = $&tau_model_late_ns"
echo "k_meas = $&k_meas"
echo "k_early = $&k_early"
echo "k_late = $&k_late"
echo "gs_ns_per_v = $&gs_ns_per_v"
echo "gs_design_ns_per_v = $&gs_design_ns_per_v"
echo "ioc_mv_per_ns = $&ioc_mv_per_ns"
echo "sr_v_per_ns = $&sr_v_per_ns"
echo "dt0_ps = $&dt0_ps"
.endc
.end
