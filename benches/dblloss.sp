dblloss: the doubler through a 0.2 us crystal stop, re-base and release (R10, R16)
* ------------------------------------------------------------------------------------------
* dblloss.sp -- doubler: crystal stop, re-base, release
* ------------------------------------------------------------------------------------------
.include $ROOT/top/doubler.spice

* the loop runs from reset for 2.0 us; tst on a positive peak of the crystal
.param tst = 2.005u
.param tgap = 0.2u
.param nreb = 32
.param tret = {tst + tgap}
* DCC_REBASE from the 4th rising crossing after the return, for nreb crystal cycles; CLK_XTAL
* edges 1.5 ns after the source's rising crossings (0.4 ns of the 200 ohm / 2 pF pole, then
* the crystal buffer and a flip-flop); the release one crystal cycle after DCC_REBASE
.param treb = {tret + 15n + 60n + 1.5n}
.param trbe = {treb + nreb*20n}
.param trel = {trbe + 20n}
.param tend = {trel + 0.4u}
.param vm = {vdd/2}
.csparam tstc={tst}
.csparam trelc={trel}
.csparam tendc={tend}
V1 VDD 0 {vdd}
* crystal: 1.0 Vpp, 50 MHz, 50 %, phase frozen from tst for tgap (then on from that peak),
* through the pad's 200 ohm into 2 pF
Bx xs 0 V = {vm} + 0.5*sin(2*3.14159265358979*50e6*(min(time, {tst}) + max(time - {tst} - {tgap}, 0)))
Rx xs XTAL 200
Cx XTAL 0 2p
Iidbl VDD ibdbl 20u
Iiint VDD ibint 20u
Vh vh0 0 {vdd/2}
Rh vh0 VHALF 5k
Ch VHALF 0 5p
Vrst RSTN 0 PWL(0 0 30n 0 30.1n {vdd})
Vir INTRST 0 PWL(0 {vdd} 60n {vdd} 60.1n 0)
* the logic's loss state (rises 0.1 us into the stop) and DCC_REBASE; HOLD is DCC_HOLD as the
* logic drives it, loss OR MISS through a kit gate
Vlh lh 0 PWL(0 0 {tst + 0.1u} 0 {tst + 0.1u + 0.1n} {vdd} {trel} {vdd} {trel + 0.1n} 0)
Vrb REB 0 PWL(0 0 {treb} 0 {treb + 0.1n} {vdd} {trbe} {vdd} {trbe + 0.1n} 0)
Xor lh MISS 0 0 VDD VDD HOLD sky130_fd_sc_hd__or2_1
xdbl XTAL RSTN HOLD INTRST REB ibdbl ibint VHALF REF MISS VDD 0 doubler
Cref REF 0 80f
* VC from VHALF; the re-base's learnt level near its lock value (it learns within ~10 periods)
.ic v(xdbl.vc)={vdd/2}
* trtol=1: finer steps on the fast edges only (with the default, REF edges read +-10 ps of numerical noise)
.option method=trap trtol=1

.control
set num_threads=1
save v(ref) v(xdbl.t) v(xdbl.vc) v(miss) v(xdbl.ep) v(xdbl.en)
* 100 ps at most a step, as in the doubler bench (50 ps: 22 % more points, 17 % more iterations)
tran 20p $&tendc 0 100p


* ---- pairs before the stop: 21 REF rising edges from tst - 0.21 us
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
* ---- after the release: 39 REF rising edges from trel (to ~trel + 0.39 us)
let na = 39
let tea = vector(na)
let vta = vector(na)
let t1 = trelc
let k = 0
repeat 39
  let kk = k + 1
  let tx = -1
  meas tran tx when v(ref)=0.9 rise=$&kk td=$&t1 > /dev/null
  let tea[$&k] = tx
  let tq = tx + 2n
  let vy = -1
  meas tran vy find v(xdbl.t) at=$&tq > /dev/null
  let vta[$&k] = vy
  let k = k + 1
end
* every edge must exist and come in order (else exit 2): a failed measure keeps its old value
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
repeat 38
  let kn = k + 1
  if tea[$&kn] <= tea[$&k]
    let bad = 1
  end
  let k = k + 1
end
if tea[38] > tendc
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
let pr = vector(20)
let npr = 0
let k = 0
repeat 37
  let k1 = k + 1
  let k2 = k + 2
  if vta[$&k] > 0.9
    let pr[$&npr] = (tea[$&k1] - tea[$&k]) - (tea[$&k2] - tea[$&k1])
    let npr = npr + 1
  end
  let k = k + 1
end
if (nbp < 8) | (npr < 17)
  echo "Error: T does not alternate with REF"
  quit 2
end
* dt_before_ps: mean pair over the 10 crystal periods before the stop; dt_release_ps: mean of
* the first 2 pairs after the release; pair1_ps .. pair4_ps: the first four pairs after it
let dt_before_ps = sb/nbp*1e12
let dt_release_ps = (pr[0] + pr[1])/2*1e12
let pair1_ps = pr[0]*1e12
let pair2_ps = pr[1]*1e12
let pair3_ps = pr[2]*1e12
let pair4_ps = pr[3]*1e12
* dt_worst_ps: largest |pair| from the release to the end (0.4 us later)
let worst = 0
let k = 0
repeat 20
  if k < npr
    if abs(pr[$&k]) > worst
      let worst = abs(pr[$&k])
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

* ---- MISS's delay, VC across the hold and at the release, the re-base's residue
* miss_ns: MISS's rise after the last REF rising edge before the stop
let tlq = tstc - 6n
meas tran tlr when v(ref)=0.9 rise=1 td=$&tlq > /dev/null
let tmq = tstc + 1n
meas tran tmiss when v(miss)=0.9 rise=1 td=$&tmq > /dev/null
let miss_ns = (tmiss - tlr)*1e9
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
echo "dt_release_ps = $&dt_release_ps"
echo "dt_worst_ps = $&dt_worst_ps"
echo "dt_end_ps = $&dt_end_ps"
echo "pair1_ps = $&pair1_ps"
echo "pair2_ps = $&pair2_ps"
echo "pair3_ps = $&pair3_ps"
echo "pair4_ps = $&pair4_ps"
echo "miss_ns = $&miss_ns"
echo "vc_hold_mv = $&vc_hold_mv"
echo "vc_jump_mv = $&vc_jump_mv"
echo "d_rebase_mv = $&d_rebase_mv"
.endc
.end
