doubler: adjacent-period error of the doubled reference after correction
* The crystal, a 1.0 Vpp 50 MHz sine whose mean sits off VDD/2 by the amount that gives
* the duty cycle {duty} at VDD/2, drives the doubler from reset (toggle held, integrator
* cleared, corrector at VHALF); the correction loop runs 1.6 us, then the bench reads the
* last 20 crystal periods (40 REF periods).
* Figures:
*   dt_ps        T1 - T2 of REF (rising edges), averaged over the last 10 crystal periods;
*                T1 is the REF period that starts at the edge where T rises (the crystal's
*                rising crossing), T2 the next one
*   dt_early_ps  the same over the 10 crystal periods before (the run fails if the two
*                differ by more than 3 ps: the loop has not settled; the windows scatter
*                by up to 2 ps numerically even when settled)
*   t_hl_ps      T's high time minus its low time at VDD/2 (finding R9), last 10 periods
*   t1_ns        mean T1; ref_high_ns: REF's high time; vc_mv: VC - VHALF (mean)
*   power_mw     supply power of the doubler, bias currents included
* The run fails (exit 2) when an edge is missing, the loop has not settled, or MISS fires.
.include $ROOT/top/doubler.spice

.param dty = {duty}
.param vm = {vdd/2 + 0.5*sin(3.14159265358979*(dty - 0.5))}
V1 VDD 0 {vdd}
Vx XTAL 0 SIN({vm} 0.5 50MEG 0 0 0)
* bias block stand-ins: IB_DBL, IB_INT (20 uA sourced into the pins), VHALF (divider + decoupling)
Iidbl VDD ibdbl 20u
Iiint VDD ibint 20u
Vh vh0 0 {vdd/2}
Rh vh0 VHALF 5k
Ch VHALF 0 5p
* reset: toggle held for 30 ns, integrator cleared for 60 ns; no hold
Vrst RSTN 0 PWL(0 0 30n 0 30.1n {vdd})
Vir INTRST 0 PWL(0 {vdd} 60n {vdd} 60.1n 0)
Vhold HOLD 0 0
xdbl XTAL RSTN HOLD INTRST ibdbl ibint VHALF REF MISS VDD 0 doubler
* REF's load: sspd and pfd inputs and a 30 fF route
Cref REF 0 80f
.ic v(xdbl.vc)={vdd/2}
.csparam vddc={vdd}
* trtol=1: finer steps on the fast edges only (with the default, REF edges read +-10 ps of numerical noise)
.option method=trap trtol=1

.control
set num_threads=1
save v(ref) v(xdbl.t) v(xdbl.vc) v(vhalf) i(v1) v(miss)
* 50 ps at most a step: 200 steps a REF period
tran 20p 1.6u 0 50p

* ---- the last 41 rising edges of REF after t0 (40 periods), the T crossing after each
* ---- and T's level 2 ns after each
let t0 = 1.185u
let nedge = 41
let te = vector(nedge)
let tc = vector(nedge)
let vt = vector(nedge)
let k = 0
let bad = 0
repeat 41
  let kk = k + 1
  let tx = -1
  meas tran tx when v(ref)=0.9 rise=$&kk td=$&t0 > /dev/null
  let te[$&k] = tx
  let tq = tx
  let ty = -1
  meas tran ty when v(xdbl.t)=0.9 cross=1 td=$&tq > /dev/null
  let tc[$&k] = ty
  let tq = tx + 2n
  let vy = -1
  meas tran vy find v(xdbl.t) at=$&tq > /dev/null
  let vt[$&k] = vy
  let k = k + 1
end
* every edge must exist and come in order: a failed measure keeps its old value
let k = 0
repeat 40
  let kn = k + 1
  if te[$&kn] <= te[$&k]
    let bad = 1
  end
  if tc[$&k] <= te[$&k]
    let bad = 1
  end
  if tc[$&k] >= te[$&kn]
    let bad = 1
  end
  let k = k + 1
end
if bad > 0
  echo "Error: REF or T edges missing in the measurement window"
  quit 2
end

* ---- T1 (period after T rose) minus T2, over the first and the last 20 REF periods
let s1a = 0
let n1a = 0
let s2a = 0
let n2a = 0
let s1b = 0
let n1b = 0
let s2b = 0
let n2b = 0
let sh = 0
let nh = 0
let sl = 0
let nl = 0
let k = 0
repeat 40
  let kn = k + 1
  let per = te[$&kn] - te[$&k]
  let tseg = tc[$&kn] - tc[$&k]
  if k < 20
    if vt[$&k] > 0.9
      let s1a = s1a + per
      let n1a = n1a + 1
    else
      let s2a = s2a + per
      let n2a = n2a + 1
    end
  else
    if vt[$&k] > 0.9
      let s1b = s1b + per
      let n1b = n1b + 1
      let sh = sh + tseg
      let nh = nh + 1
    else
      let s2b = s2b + per
      let n2b = n2b + 1
      let sl = sl + tseg
      let nl = nl + 1
    end
  end
  let k = k + 1
end
if (n1a < 9) | (n2a < 9) | (n1b < 9) | (n2b < 9)
  echo "Error: T does not alternate with REF"
  quit 2
end
let dt_early_ps = (s1a/n1a - s2a/n2a)*1e12
let dt_ps = (s1b/n1b - s2b/n2b)*1e12
let t_hl_ps = (sh/nh - sl/nl)*1e12
let t1_ns = s1b/n1b*1e9

* ---- REF's high time, VC - VHALF, power, MISS over the last 20 periods
let tw0 = te[20]
let tw1 = te[40]
let tw0m = tw0 - 0.5n
meas tran refhi_ns trig v(ref) val=0.9 rise=1 td=$&tw0m targ v(ref) val=0.9 fall=1 td=$&tw0 > /dev/null
let ref_high_ns = refhi_ns*1e9
let vcd = v(xdbl.vc) - v(vhalf)
meas tran vcavg avg vcd from=$&tw0 to=$&tw1 > /dev/null
let vc_mv = vcavg*1e3
meas tran iavg avg i(v1) from=$&tw0 to=$&tw1 > /dev/null
let power_mw = -iavg*vddc*1e3
meas tran missmax max v(miss) from=$&tw0 to=$&tw1 > /dev/null

if abs(dt_ps - dt_early_ps) > 3
  echo "Error: not settled: dt $&dt_early_ps ps, then $&dt_ps ps"
  quit 2
end
if missmax > 0.9
  echo "Error: MISS fired while the crystal runs"
  quit 2
end
echo "dt_ps = $&dt_ps"
echo "dt_early_ps = $&dt_early_ps"
echo "t_hl_ps = $&t_hl_ps"
echo "t1_ns = $&t1_ns"
echo "ref_high_ns = $&ref_high_ns"
echo "vc_mv = $&vc_mv"
echo "power_mw = $&power_mw"
.endc
.end
