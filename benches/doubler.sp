doubler: adjacent-period error of the doubled reference after correction
* ------------------------------------------------------------------------------------------
* doubler.sp -- adjacent-period error of the corrected reference
* ------------------------------------------------------------------------------------------
.include $ROOT/top/doubler.spice

* ---- crystal: 1.0 Vpp sine whose mean gives duty {duty} at VDD/2, through 200 Ohm into 2 pF
.param dty = {duty}
.param vm = {vdd/2 + 0.5*sin(3.14159265358979*(dty - 0.5))}
.param xph = -90
V1 VDD 0 {vdd}
* from its trough: the first rising crossing, 5 ns in, is the first edge after reset (T rises)
Vx xs 0 SIN({vm} 0.5 50MEG 0 0 {xph})
Rx xs XTAL 200
Cx XTAL 0 2p

* ---- the bias block as the top connects it (enabled, VPRE at VHALF): IB_DBL, IB_INT and VHALF;
* ---- its other current outputs into 0.7 V stand-ins
xbias VDD 0 0 ibvco ibdbl ibint ibcp ibfll VHALF vpre VDD 0 bias
Vrv ibvco 0 0.7
Vrc ibcp 0 0.7
Vrf ibfll 0 0.7

* ---- toggle released 1 ns in, while REF is low; no hold, no re-base; INT_RST from a source at 0
* ---- (high only in the start's first operating point)
.param rstv = 0
Vrst RSTN 0 PWL(0 0 1n 0 1.1n {vdd})
Vhold HOLD 0 0
Vir irst 0 {rstv}
xdbl XTAL RSTN HOLD irst 0 ibdbl ibint VHALF REF MISS VDD 0 doubler
* REF's load: sspd_cp and pfd inputs and a 30 fF route
Cref REF 0 80f

* ---- the start: every node of the integrator and the corrector (EP, EN, VC, fo first) and VHALF
* ---- are set at time zero, a crystal trough (T low, as the reset leaves it), by the search in the
* ---- control block; a restart from the plates and VC alone lost ~1 mV of EP - EN at the first
* ---- flip (the idle branches' cascode nodes) and fo's lag on the ramp
.param q0=0 q1=0 q2=0 q3=0 q4=0 q5=0 q6=0 q7=0 q8=0 q9=0
.param q10=0 q11=0 q12=0 q13=0 q14=0 q15=0 q16=0 q17=0 q18=0 q19=0
.param q20=0 q21=0 q22=0 q23=0 q24=0 q25=0 q26=0 q27=0 q28=0 q29=0
.param q30=0 q31=0 q32=0 q33=0 q34=0 q35=0 q36=0 q37=0 q38=0 q39=0
.param q40=0 q41=0 q42=0 q43=0 q44=0 q45=0 q46=0 q47=0 q48=0 q49=0
.param q50=0 q51=0 q52=0 q53=0 q54=0 q55=0 q56=0 q57=0 q58=0 q59=0
.param q60=0 q61=0 q62=0 q63=0 q64=0
.ic v(xdbl.ep)={q0} v(xdbl.en)={q1} v(xdbl.vc)={q2} v(xdbl.xcor.fo)={q3} v(xdbl.xint.pb)={q4}
+ v(xdbl.xint.vcp1)={q5} v(xdbl.xint.vcp2)={q6} v(xdbl.xint.vcn1)={q7} v(xdbl.xint.vcn2)={q8} v(xdbl.xint.s)={q9}
+ v(xdbl.xint.ap)={q10} v(xdbl.xint.gp)={q11} v(xdbl.xint.an)={q12} v(xdbl.xint.gn)={q13} v(xdbl.xint.ad)={q14}
+ v(xdbl.xint.gd)={q15} v(xdbl.xint.ap2)={q16} v(xdbl.xint.an2)={q17} v(xdbl.xint.ad2)={q18} v(xdbl.xint.vcm)={q19}
+ v(xdbl.xint.bp2)={q20} v(xdbl.xint.bp)={q21} v(xdbl.xint.bn2)={q22} v(xdbl.xint.bn)={q23} v(xdbl.xint.bd2)={q24}
+ v(xdbl.xint.bd)={q25} v(xdbl.xint.hp)={q26} v(xdbl.xint.k)={q27} v(xdbl.xint.hn)={q28} v(xdbl.xint.hd)={q29}
+ v(xdbl.xint.vgk)={q30} v(xdbl.xint.ds)={q31} v(xdbl.xint.cta)={q32} v(xdbl.xint.ctb)={q33} v(xdbl.xint.enp)={q34}
+ v(xdbl.xint.gnq)={q35} v(xdbl.xint.gpx)={q36} v(xdbl.xint.gpy)={q37} v(xdbl.xint.enn)={q38} v(xdbl.xint.gpq)={q39}
+ v(xdbl.xint.gnx)={q40} v(xdbl.xint.gny)={q41} v(xdbl.xint.gpi)={q42} v(xdbl.xint.gni)={q43} v(xdbl.xint.gdx)={q44}
+ v(xdbl.xint.gdy)={q45} v(xdbl.xint.holdb)={q46} v(xdbl.xint.wd)={q47} v(xdbl.xint.f1)={q48} v(xdbl.xint.clrx)={q49}
+ v(xdbl.xint.clrb)={q50} v(xdbl.xint.lpa)={q51} v(xdbl.xint.enpb)={q52} v(xdbl.xint.lpb)={q53} v(xdbl.xint.lna)={q54}
+ v(xdbl.xint.ennb)={q55} v(xdbl.xint.lnb)={q56} v(xdbl.xcor.nb)={q57} v(xdbl.xcor.ta)={q58} v(xdbl.xcor.tbx)={q59}
+ v(xdbl.xcor.ya)={q60} v(xdbl.xcor.xa)={q61} v(xdbl.xcor.phx)={q62} v(xdbl.xcor.ph)={q63} v(xdbl.xcor.phb)={q64}
.param q65=0 q66=0 q67=0 q68=0 q69=0 q70=0 q71=0 q72=0
.ic v(xdbl.xint.f1b)={q65} v(xdbl.xint.f2)={q66} v(xdbl.xint.f2b)={q67} v(xdbl.xint.f1xb)={q68}
+ v(xdbl.xint.tp)={q69} v(xdbl.xint.tpb)={q70} v(xdbl.xcor.wc)={q71} v(xdbl.xcor.ru)={q72}
.param qvh=0
.ic v(vhalf)={qvh}
.csparam vddc={vdd}
.csparam vg0={vm}
* trtol=1: finer steps on the fast edges only (with the default, REF edges read +-10 ps of numerical noise)
.option method=trap trtol=1

.control
set num_threads=1
* ---- the nodes set at the start: EP, EN, VC, fo, then the integrator's and the corrector's others
set nodes = ( ep en vc xcor.fo )
set nodes = ( $nodes xint.pb xint.vcp1 xint.vcp2 xint.vcn1 xint.vcn2 xint.s xint.ap xint.gp )
set nodes = ( $nodes xint.an xint.gn xint.ad xint.gd xint.ap2 xint.an2 xint.ad2 xint.vcm )
set nodes = ( $nodes xint.bp2 xint.bp xint.bn2 xint.bn xint.bd2 xint.bd xint.hp xint.k )
set nodes = ( $nodes xint.hn xint.hd xint.vgk xint.ds xint.cta xint.ctb xint.enp xint.gnq )
set nodes = ( $nodes xint.gpx xint.gpy xint.enn xint.gpq xint.gnx xint.gny xint.gpi xint.gni )
set nodes = ( $nodes xint.gdx xint.gdy xint.holdb xint.wd xint.f1 xint.clrx xint.clrb xint.lpa )
set nodes = ( $nodes xint.enpb xint.lpb xint.lna xint.ennb xint.lnb xcor.nb xcor.ta xcor.tbx )
set nodes = ( $nodes xcor.ya xcor.xa xcor.phx xcor.ph xcor.phb )
set nodes = ( $nodes xint.f1b xint.f2 xint.f2b xint.f1xb xint.tp xint.tpb xcor.wc xcor.ru )

* ---- first values: an operating point with INT_RST high (plates at vcm, bridge in its dump),
* ---- which gives the bias nodes, VHALF, the corrector's fo and its offset fo - VHALF - (EP - EN)
let x = vddc
alterparam rstv = $&x
reset
op
let k = 0
foreach nd $nodes
  let x = v(xdbl.$nd)
  alterparam q$&k = $&x
  let k = k + 1
end
let x = v(vhalf)
alterparam qvh = $&x
* the bridge and the corrector start running, as in the loop (the operating point holds the
* integrator in its reset): the watchdog cleared, as an edge leaves it, f1 low, both enables high
* and the corrector's warm-up done
alterparam q47 = 0
let x = vddc
alterparam q65 = $&x
alterparam q34 = $&x
alterparam q38 = $&x
alterparam q72 = $&x
alterparam q52 = 0
alterparam q55 = 0
let x = v(xdbl.xcor.fo) - v(vhalf) - v(xdbl.ep) + v(xdbl.en)
set foff = "$&x"
let x = v(xdbl.xint.vcm)
set vcm0 = "$&x"
let x = v(vhalf)
set vh0 = "$&x"
alterparam rstv = 0

* ---- the slicer's static balance: VC that balances its first stage with the crystal held at
* ---- its mean (secant on VC, an operating point each, the sample's offsets included)
alterparam xph = 0
let x = vg0
set va = "$&x"
let x = vg0 + 2m
set vb = "$&x"
alterparam q2 = $va
reset
tran 1p 2p
let x = v(xdbl.xslc.o1p)[0] - v(xdbl.xslc.o1n)[0]
set ea = "$&x"
repeat 3
  alterparam q2 = $vb
  reset
  tran 1p 2p
  let x = v(xdbl.xslc.o1p)[0] - v(xdbl.xslc.o1n)[0]
  set eb = "$&x"
  let de = $eb - $ea
  if abs(de) < 1u
    break
  end
  let x = $vb - $eb*($vb - $va)/de
  set va = "$vb"
  set ea = "$eb"
  set vb = "$&x"
end
let x = $vb - vg0
if abs(x) > 50m
  echo "Error: no balance of the slicer near the crystal's mean"
  quit 2
end
* ---- first guess at the crystal's trough: VC 0.8 mV above the balance, EP - EN 4 mV above fo's
* ---- static relation (tt and ss_hot, duty 0.45: VC rests 0.5 and 1.2 mV above the balance, and
* ---- VC - VHALF - (EP - EN) - fo's offset reads -3.2 and -5.0 mV at the trough)
let x = $vb + 0.8m
set vcs = "$&x"
let x = $vb + 0.8m - $vh0 - $foff + 4m
set xs = "$&x"
let x = $vcm0 + $xs/2
set eps = "$&x"
let x = $vcm0 - $xs/2
set ens = "$&x"
alterparam q0 = $eps
alterparam q1 = $ens
alterparam q2 = $vcs
alterparam q3 = $vcs
alterparam xph = -90
save v(ref) v(xdbl.t) v(vhalf) i(v1) v(miss)
foreach nd $nodes
  save v(xdbl.$nd)
end
let x = $vb + 0.8m
set pg = "$&x"

* ---- periodic steady state by shooting (R17: 1.73 us from reset, ~195 s of CPU at tt, became
* ---- trials of 4 crystal periods and 0.35 us of measurement, 56-130 s over corners and samples).
* ---- A trial stops after K periods; the plates' drift D over its last 4 periods gives the
* ---- distance to the VC at which the loop rests, -D/s, s = -1/20 a period (the loop's ~0.42 us;
* ---- a secant read D's ~3 uV of noise as slope). The next trial starts from the state at the
* ---- stop, moved along EP - EN, VC and fo by that distance. The first trial (6 periods) only
* ---- brings the inner nodes onto the running cycle; its end is moved to the guess's VC. A later
* ---- trial within 40 uV (20 |D|, ~1 ps of T1 - T2) whose start was moved less than 0.5 mV runs
* ---- on into the measurement (resume): after a larger move the inner nodes still settle while
* ---- D may read small. After 6 trials the last one runs on and the settled check judges it.
set np = 0
set kp = 6
set mvl = 1
set ok = 0
repeat 6
  reset
  let x = $kp*20n + 0.1n
  set tcs = "$&x"
  let x = $kp*20n + 350n
  set tfin = "$&x"
  stop when time > $tcs
  * 100 ps at most a step
  tran 20p $tfin 0 100p
  delete all
  let tchk = $kp*20n
  * ---- the start held
  meas tran e0 find v(xdbl.ep) at=0 > /dev/null
  meas tran n0 find v(xdbl.en) at=0 > /dev/null
  meas tran c0 find v(xdbl.vc) at=0 > /dev/null
  if (abs(e0 - $eps) > 1m) | (abs(n0 - $ens) > 1m) | (abs(c0 - $vcs) > 1m)
    echo "Error: the initial condition did not hold"
    quit 2
  end
  * ---- the state at the stop, as the next trial's start
  let k = 0
  foreach nd $nodes
    let x = -9
    meas tran x find v(xdbl.$nd) at=$&tchk > /dev/null
    if x < -1
      echo "Error: no value of $nd at the stop"
      quit 2
    end
    alterparam q$&k = $&x
    let k = k + 1
  end
  meas tran x find v(vhalf) at=$&tchk > /dev/null
  alterparam qvh = $&x
  let ta = tchk - 80n
  let xd = v(xdbl.ep) - v(xdbl.en)
  meas tran xa find xd at=$&ta > /dev/null
  meas tran xb find xd at=$&tchk > /dev/null
  meas tran pv avg v(xdbl.vc) from=$&ta to=$&tchk > /dev/null
  meas tran eb find v(xdbl.ep) at=$&tchk > /dev/null
  meas tran nb find v(xdbl.en) at=$&tchk > /dev/null
  meas tran cb find v(xdbl.vc) at=$&tchk > /dev/null
  meas tran fb find v(xdbl.xcor.fo) at=$&tchk > /dev/null
  let d = (xb - xa)/4
  let s = -0.05
  let dist = -d/s
  let mv = dist - d*2
  if $np = 0
    let t1 = tchk - 20n
    meas tran pl avg v(xdbl.vc) from=$&t1 to=$&tchk > /dev/null
    let dist = $pg - pl
    let mv = dist
  end
  let res = d*20
  let np = $np + 1
  set np = "$&np"
  let x = d*1e6
  let y = pv*1e3
  let z = dist*1e6
  echo "pss trial $np: K $kp, P $&y mV, D $&x uV a period, distance $&z uV"
  if (abs(res) < 40u) & ($np > 1) & ($mvl < 500u)
    set ok = 1
    break
  end
  * next start: the state at the stop moved by the distance (VC at the stop is 2 periods of drift past P)
  let x = eb + mv/2
  set eps = "$&x"
  let x = nb - mv/2
  set ens = "$&x"
  let x = cb + mv
  set vcs = "$&x"
  alterparam q0 = $eps
  alterparam q1 = $ens
  alterparam q2 = $vcs
  let x = fb + mv
  alterparam q3 = $&x
  let x = abs(mv)
  set mvl = "$&x"
  set kp = 4
end
if $ok = 0
  echo "pss: no trial within 40 uV in 6"
end
let pss_trials = $np
let pss_residual_uv = floor(res*1e7 + 0.5)/10
resume

* ---- the last 33 rising edges of REF after t0 (32 periods), the T crossing after each
* ---- and T's level 2 ns after each
let t0 = tchk + 15n
let nedge = 33
let te = vector(nedge)
let tc = vector(nedge)
let vt = vector(nedge)
let k = 0
let bad = 0
repeat 33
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
repeat 32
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

* ---- T1 (period after T rose) minus T2, over the first and the last 16 REF periods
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
repeat 32
  let kn = k + 1
  let per = te[$&kn] - te[$&k]
  let tseg = tc[$&kn] - tc[$&k]
  if k < 16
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
if (n1a < 7) | (n2a < 7) | (n1b < 7) | (n2b < 7)
  echo "Error: T does not alternate with REF"
  quit 2
end
* printed to 0.01 ps: a numerical zero would otherwise print as 1e-10
let dt_early_ps = floor((s1a/n1a - s2a/n2a)*1e14 + 0.5)/100
let dt_ps = floor((s1b/n1b - s2b/n2b)*1e14 + 0.5)/100
let t_hl_ps = floor((sh/nh - sl/nl)*1e14 + 0.5)/100
let t1_ns = s1b/n1b*1e9

* ---- REF's high time, VC - VHALF, power, MISS over the last 16 periods
let tw0 = te[16]
let tw1 = te[32]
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
echo "pss_trials = $&pss_trials"
echo "pss_residual_uv = $&pss_residual_uv"
.endc
.end
