dblloss: the doubler through a 0.2 us crystal stop, re-base and release (R10, R16, R25)
* ------------------------------------------------------------------------------------------
* dblloss.sp -- doubler: crystal stop, re-base, release
* ------------------------------------------------------------------------------------------
.include $ROOT/top/doubler.spice

* ---- stop: the crystal frozen at a positive peak (stop = 1) or at its trough (stop = -1), or its
* ---- swing dying to its mean over tdie (stop = 0), from tst for tgap; then on from where it stopped
* ---- (the dying swing from a rising crossing of its mean, at full swing)
.param dty = {duty}
.param kst = {stop}
.param kdie = {1 - abs(kst)}
.param tdie = 50n
.param tst = {0.31u + 5n*(1 - kst)}
.param tgap = 0.2u
.param tret = {tst + tgap}
* the logic's return (rtl/pll_ctrl.sv): MISS through two crystal-clock flip-flops, 8 cycles of MISS
* low, one more cycle, then DCC_REBASE for 32 cycles and DCC_HOLD's release one cycle later. tc0:
* the first rising crossing at least 5 ns after the first returning REF edge (peak: the falling
* crossing 5 ns in, then 15 ns; trough: the rising one 5 ns in, then 25 ns; dying: at the return,
* then 20 ns). CLK_XTAL 1.5 ns after the source's rising crossings (the 200 ohm / 2 pF pole, the
* crystal buffer and a flip-flop). The same counts for the dying swing, whose MISS does not rise:
* there the logic's wait ends with the CKDIV-domain detector's, not modelled here
.param tc0 = {tret + 20n - 5n*kst}
.param treb = {tc0 + 10*20n + 1.5n}
.param trbe = {treb + 32*20n}
.param trel = {trbe + 20n}
.param tend = {trel + 0.43u}
.param vm = {vdd/2 + 0.5*sin(3.14159265358979*(dty - 0.5))}
.param xph = -90
.csparam stopc={stop}
.csparam tstc={tst}
.csparam tretc={tret}
.csparam trelc={trel}
.csparam tendc={tend}
.csparam tdiec={tdie}
V1 VDD 0 {vdd}

* ---- crystal: 1.0 Vpp sine whose mean gives duty {duty} at VDD/2, through 200 Ohm into 2 pF; from
* ---- its trough at time zero
Bx xs 0 V = {vm} + 0.5*(1 - {kdie}*min(max(time - {tst}, 0), {tdie})/{tdie}*(1 - u(time - {tret})))
+ * sin(2*3.14159265358979*50e6*(min(time, {tst + kdie*tdie}) + max(time - {tret}, 0)) + {xph}*3.14159265358979/180)
Rx xs XTAL 200
Cx XTAL 0 2p

* ---- the bias block as the top connects it (enabled, VPRE at VHALF): IB_DBL, IB_INT and VHALF;
* ---- its other current outputs into 0.7 V stand-ins
xbias VDD 0 0 ibvco ibdbl ibint ibcp ibfll VHALF vpre VDD 0 bias
Vrv ibvco 0 0.7
Vrc ibcp 0 0.7
Vrf ibfll 0 0.7

* ---- toggle released 1 ns in, while REF is low; INT_RST from a source at 0 (high only in the
* ---- start's first operating point); the logic's loss state (rises 0.1 us into the stop, the
* ---- CKDIV-domain detector) and DCC_REBASE; HOLD is DCC_HOLD as the logic drives it, the loss
* ---- state OR MISS through a kit gate
.param rstv = 0
Vrst RSTN 0 PWL(0 0 1n 0 1.1n {vdd})
Vir irst 0 {rstv}
Vlh lh 0 PWL(0 0 {tst + 0.1u} 0 {tst + 0.1u + 0.1n} {vdd} {trel} {vdd} {trel + 0.1n} 0)
Vrb REB 0 PWL(0 0 {treb} 0 {treb + 0.1n} {vdd} {trbe} {vdd} {trbe + 0.1n} 0)
Xor lh MISS 0 0 VDD VDD HOLD sky130_fd_sc_hd__or2_1
xdbl XTAL RSTN HOLD irst REB ibdbl ibint VHALF REF MISS VDD 0 doubler
* REF's load: sspd_cp and pfd inputs and a 30 fF route
Cref REF 0 80f

* ---- the start, as in the doubler bench: every node of the integrator and the corrector and VHALF
* ---- set at time zero, a crystal trough, by the search in the control block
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
.param q65=0 q66=0 q67=0 q68=0 q69=0 q70=0 q71=0 q72=0 q73=0
.ic v(xdbl.xint.f1b)={q65} v(xdbl.xint.f2)={q66} v(xdbl.xint.f2b)={q67} v(xdbl.xint.f1xb)={q68}
+ v(xdbl.xint.tp)={q69} v(xdbl.xint.tpb)={q70} v(xdbl.xcor.wc)={q71} v(xdbl.xcor.ru)={q72}
+ v(xdbl.xtgl.xm)={q73}
.param qvh=0
.ic v(vhalf)={qvh}
.csparam vddc={vdd}
.csparam vg0={vm}
* trtol=1: finer steps on the fast edges only (with the default, REF edges read +-10 ps of numerical noise)
.option method=trap trtol=1

.control
set num_threads=1
let x = (stopc eq 1) + (stopc eq -1) + (stopc eq 0)
if x < 1
  echo "Error: stop must be 1 (peak), -1 (trough) or 0 (swing dying to its mean)"
  quit 2
end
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
set nodes = ( $nodes xint.f1b xint.f2 xint.f2b xint.f1xb xint.tp xint.tpb xcor.wc xcor.ru xtgl.xm )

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
* integrator in its reset): the watchdog and MISS's ramp cleared, as an edge leaves them (else MISS
* and HOLD start high), f1 low, both enables high and the corrector's warm-up done
alterparam q47 = 0
let x = vddc
alterparam q65 = $&x
alterparam q34 = $&x
alterparam q38 = $&x
alterparam q72 = $&x
alterparam q52 = 0
alterparam q55 = 0
alterparam q73 = 0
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
save v(ref) v(xdbl.t) v(vhalf) v(miss)
foreach nd $nodes
  save v(xdbl.$nd)
end
let x = $vb + 0.8m
set pg = "$&x"

* ---- periodic steady state by shooting, as in the doubler bench (R17).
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
  let x = tendc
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

* ---- REF's rising edges (and T's level 2 ns after each) in three windows: 21 from tst - 0.21 us
* ---- (before the stop), 79 from trel - 0.805 us (the hold after the return, ending ~25 ns before
* ---- the release), 42 from trel (to ~trel + 0.42 us)
let nb = 21
let teb = vector(nb)
let vtb = vector(nb)
let t0 = tstc - 0.21u
let k = 0
repeat 21
  let kk = k + 1
  let tx = -1
  meas tran tx when v(ref)=0.9 rise=$&kk td=$&t0 > /dev/null
  let teb[$&k] = tx
  let tq = tx + 2n
  let vy = -1
  meas tran vy find v(xdbl.t) at=$&tq > /dev/null
  let vtb[$&k] = vy
  let k = k + 1
end
let nh = 79
let teh = vector(nh)
let vth = vector(nh)
let t0 = trelc - 0.805u
let k = 0
repeat 79
  let kk = k + 1
  let tx = -1
  meas tran tx when v(ref)=0.9 rise=$&kk td=$&t0 > /dev/null
  let teh[$&k] = tx
  let tq = tx + 2n
  let vy = -1
  meas tran vy find v(xdbl.t) at=$&tq > /dev/null
  let vth[$&k] = vy
  let k = k + 1
end
let na = 42
let tea = vector(na)
let vta = vector(na)
let t0 = trelc
let k = 0
repeat 42
  let kk = k + 1
  let tx = -1
  meas tran tx when v(ref)=0.9 rise=$&kk td=$&t0 > /dev/null
  let tea[$&k] = tx
  let tq = tx + 2n
  let vy = -1
  meas tran vy find v(xdbl.t) at=$&tq > /dev/null
  let vta[$&k] = vy
  let k = k + 1
end
* every edge must exist and come in order, the hold's before the release (else exit 2): a failed
* measure keeps its old value
let bad = 0
let k = 0
repeat 20
  let kn = k + 1
  if teb[$&kn] <= teb[$&k]
    let bad = 1
  end
  let k = k + 1
end
let k = 0
repeat 78
  let kn = k + 1
  if teh[$&kn] <= teh[$&k]
    let bad = 1
  end
  let k = k + 1
end
if (teh[0] < tretc) | (teh[78] > trelc)
  let bad = 1
end
let k = 0
repeat 41
  let kn = k + 1
  if tea[$&kn] <= tea[$&k]
    let bad = 1
  end
  let k = k + 1
end
if tea[41] > tendc
  let bad = 1
end
if bad > 0
  echo "Error: REF edges missing"
  quit 2
end

* ---- pair values: a pair is T1 - T2, T1 the REF period that starts where T rises (T high 2 ns
* ---- later), T2 the next; T must alternate (else exit 2)
let sb = 0
let nbp = 0
let k = 0
repeat 19
  let k1 = k + 1
  let k2 = k + 2
  if vtb[$&k] > 0.9
    let sb = sb + (teb[$&k1] - teb[$&k]) - (teb[$&k2] - teb[$&k1])
    let nbp = nbp + 1
  end
  let k = k + 1
end
let sh = 0
let nhp = 0
let k = 0
repeat 77
  let k1 = k + 1
  let k2 = k + 2
  if vth[$&k] > 0.9
    let sh = sh + (teh[$&k1] - teh[$&k]) - (teh[$&k2] - teh[$&k1])
    let nhp = nhp + 1
  end
  let k = k + 1
end
let pr = vector(21)
let ps = vector(21)
let npr = 0
let k = 0
repeat 40
  let k1 = k + 1
  let k2 = k + 2
  if vta[$&k] > 0.9
    let pr[$&npr] = (tea[$&k1] - tea[$&k]) - (tea[$&k2] - tea[$&k1])
    let ps[$&npr] = tea[$&k]
    let npr = npr + 1
  end
  let k = k + 1
end
if (nbp < 8) | (nhp < 36) | (npr < 19)
  echo "Error: T does not alternate with REF"
  quit 2
end
* dt_before_ps: mean pair over the 10 crystal periods before the stop; dt_hold_ps: mean pair over
* the ~38 crystal periods of the hold before the release; dt_release_ps: mean of the first 2 pairs
* after the release; pair1_ps .. pair4_ps: the first four pairs after it
let dt_before_ps = sb/nbp*1e12
let dt_hold_ps = sh/nhp*1e12
let dt_release_ps = (pr[0] + pr[1])/2*1e12
let pair1_ps = pr[0]*1e12
let pair2_ps = pr[1]*1e12
let pair3_ps = pr[2]*1e12
let pair4_ps = pr[3]*1e12
* dt_worst_ps: largest |pair| (signed) of those that start within 0.4 us of the release
let worst = 0
let k = 0
repeat 21
  if k < npr
    if ps[$&k] < trelc + 0.4u
      if abs(pr[$&k]) > abs(worst)
        let worst = pr[$&k]
      end
    end
  end
  let k = k + 1
end
let dt_worst_ps = worst*1e12
* dt_end_ps: mean pair over the last 8 crystal periods
let se = 0
let k = npr - 8
repeat 8
  let se = se + pr[$&k]
  let k = k + 1
end
let dt_end_ps = se/8*1e12
* bin1_ps .. bin8_ps: mean pair of those that start in successive 50 ns from the release (the
* release's trajectory, for the model's relock); each holds 2 or 3
let bins = vector(8)
let j = 0
repeat 8
  let lo = trelc + j*50n
  let hi = lo + 50n
  let sj = 0
  let nj = 0
  let k = 0
  repeat 21
    if k < npr
      if (ps[$&k] >= lo) & (ps[$&k] < hi)
        let sj = sj + pr[$&k]
        let nj = nj + 1
      end
    end
    let k = k + 1
  end
  if nj < 1
    echo "Error: no pair in 50 ns bin $&j after the release"
    quit 2
  end
  let bins[$&j] = sj/nj*1e12
  let j = j + 1
end

* ---- REF through the stop, MISS's delay, VC across the hold and at the release, the re-base's residue
* ref_high_stop_ns: REF's high time from tst + tdie to the return (150 ns: REF held high throughout)
let rh = v(ref) gt 0.9
let tq0 = tstc + tdiec
let rhs = -1
meas tran rhs integ rh from=$&tq0 to=$&tretc > /dev/null
if rhs < 0
  echo "Error: no REF level through the stop"
  quit 2
end
let ref_high_stop_ns = rhs*1e9
* miss_ns: MISS's rise after the last REF rising edge before the return; not printed when MISS
* does not rise in the stop (its row then fails)
let refw = v(ref)*(time lt tretc)
let tlr = -1
meas tran tlr when refw=0.9 rise=last > /dev/null
if (tlr < tstc - 25n) | (tlr > tretc)
  echo "Error: no last REF edge before the return"
  quit 2
end
let tmiss = -1
meas tran tmiss when v(miss)=0.9 rise=1 td=$&tlr > /dev/null
let hasmiss = 0
if (tmiss > tlr) & (tmiss < tretc)
  let hasmiss = 1
end
* vc_hold_mv: VC just before the release minus VC before the stop (the step across the hold);
* vc_jump_mv: VC 20 ns after the release minus VC just before it
let tvb = tstc - 5n
let tva = trelc - 1n
let tvj = trelc + 20n
meas tran vcb find v(xdbl.vc) at=$&tvb > /dev/null
meas tran vca find v(xdbl.vc) at=$&tva > /dev/null
meas tran vcj find v(xdbl.vc) at=$&tvj > /dev/null
let vc_hold_mv = (vca - vcb)*1e3
let vc_jump_mv = (vcj - vca)*1e3
* d_rebase_mv: EP - EN at the T rising edge before the release minus at the last one before
* the stop (the re-base's residue, same phase of the ramp)
let dpn = v(xdbl.ep) - v(xdbl.en)
let tdb = tstc - 8n
let tda = trelc - 8n
meas tran trb when v(xdbl.t)=0.9 rise=1 td=$&tdb > /dev/null
meas tran tra when v(xdbl.t)=0.9 rise=1 td=$&tda > /dev/null
meas tran db find dpn at=$&trb > /dev/null
meas tran da find dpn at=$&tra > /dev/null
let d_rebase_mv = (da - db)*1e3
echo "dt_before_ps = $&dt_before_ps"
echo "dt_hold_ps = $&dt_hold_ps"
echo "dt_release_ps = $&dt_release_ps"
echo "dt_worst_ps = $&dt_worst_ps"
echo "dt_end_ps = $&dt_end_ps"
echo "pair1_ps = $&pair1_ps"
echo "pair2_ps = $&pair2_ps"
echo "pair3_ps = $&pair3_ps"
echo "pair4_ps = $&pair4_ps"
let x = bins[0]
echo "bin1_ps = $&x"
let x = bins[1]
echo "bin2_ps = $&x"
let x = bins[2]
echo "bin3_ps = $&x"
let x = bins[3]
echo "bin4_ps = $&x"
let x = bins[4]
echo "bin5_ps = $&x"
let x = bins[5]
echo "bin6_ps = $&x"
let x = bins[6]
echo "bin7_ps = $&x"
let x = bins[7]
echo "bin8_ps = $&x"
echo "ref_high_stop_ns = $&ref_high_stop_ns"
if hasmiss > 0
  let miss_ns = (tmiss - tlr)*1e9
  echo "miss_ns = $&miss_ns"
else
  echo "MISS did not rise in the stop: miss_ns not measured"
end
echo "vc_hold_mv = $&vc_hold_mv"
echo "vc_jump_mv = $&vc_jump_mv"
echo "d_rebase_mv = $&d_rebase_mv"
echo "pss_trials = $&pss_trials"
echo "pss_residual_uv = $&pss_residual_uv"
rusage totcputime
.endc
.end
