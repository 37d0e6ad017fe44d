dblloss: the doubler through a 0.2 us crystal stop and return (findings R10, R1)
* The loop starts from reset with a 50 % crystal and settles for 1.0 us. At 1.005 us, a positive
* peak, the crystal stops (its phase freezes for 0.2 us) and then runs on from the same peak.
* HOLD is driven as the logic drives DCC_HOLD: MISS (from the doubler, ~15 ns after the last REF
* edge) OR the logic's loss state, which rises 0.1 us into the stop and falls 1 ns after the
* 8th rising crossing of the crystal after its return (a CLK_XTAL edge), at 1.381 us.
* Figures (T1 is the REF period that starts where T rises, T2 the next; a pair is T1 - T2):
*   dt_before_ps   mean pair over the 10 crystal periods before the stop
*   dt_release_ps  mean of the first 2 pairs after the release
*   dt_worst_ps    largest |pair| from the release to the end (0.8 us later)
*   dt_end_ps      mean pair over the last 10 crystal periods
*   miss_ns        MISS's rise after the last REF rising edge before the stop
*   vc_jump_mv     VC 20 ns after the release minus VC before the stop
* The run fails (exit 2) when an edge is missing or T stops alternating.
.include $ROOT/top/doubler.spice

.param tst = 1.005u
.param tgap = 0.2u
.param vm = {vdd/2}
V1 VDD 0 {vdd}
* crystal: 1.0 Vpp, 50 MHz, phase frozen from tst for tgap
Bx XTAL 0 V = {vm} + 0.5*sin(2*3.14159265358979*50e6*(min(time, {tst}) + max(time - {tst} - {tgap}, 0)))
Iidbl VDD ibdbl 20u
Iiint VDD ibint 20u
Vh vh0 0 {vdd/2}
Rh vh0 VHALF 5k
Ch VHALF 0 5p
Vrst RSTN 0 PWL(0 0 30n 0 30.1n {vdd})
Vir INTRST 0 PWL(0 {vdd} 60n {vdd} 60.1n 0)
* the logic's loss state, and DCC_HOLD = loss OR MISS through a kit gate
Vlh lh 0 PWL(0 0 1.100u 0 1.1001u {vdd} 1.381u {vdd} 1.3811u 0)
Xor lh MISS 0 0 VDD VDD HOLD sky130_fd_sc_hd__or2_1
xdbl XTAL RSTN HOLD INTRST ibdbl ibint VHALF REF MISS VDD 0 doubler
Cref REF 0 80f
.ic v(xdbl.vc)={vdd/2}
* trtol=1: finer steps on the fast edges only (with the default, REF edges read +-10 ps of numerical noise)
.option method=trap trtol=1

.control
set num_threads=1
save v(ref) v(xdbl.t) v(xdbl.vc) v(miss) v(hold)
tran 20p 2.2u 0 50p

* ---- pairs before the stop: 21 REF rising edges from 0.795 us
let nb = 21
let teb = vector(nb)
let vtb = vector(nb)
let t0 = 0.795u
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
* ---- after the release: 81 REF rising edges from 1.381 us (to ~2.19 us)
let na = 81
let tea = vector(na)
let vta = vector(na)
let t1 = 1.381u
let k = 0
repeat 81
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
repeat 80
  let kn = k + 1
  if tea[$&kn] <= tea[$&k]
    let bad = 1
  end
  let k = k + 1
end
if bad > 0
  echo "Error: REF edges missing"
  quit 2
end

* ---- pair values: a pair starts at an edge where T rose (T high 2 ns later)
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
let pr = vector(40)
let npr = 0
let k = 0
repeat 79
  let k1 = k + 1
  let k2 = k + 2
  if vta[$&k] > 0.9
    let pr[$&npr] = (tea[$&k1] - tea[$&k]) - (tea[$&k2] - tea[$&k1])
    let npr = npr + 1
  end
  let k = k + 1
end
if (nbp < 8) | (npr < 30)
  echo "Error: T does not alternate with REF"
  quit 2
end
let dt_before_ps = sb/nbp*1e12
let dt_release_ps = (pr[0] + pr[1])/2*1e12
let worst = 0
let k = 0
repeat 39
  if k < npr
    if abs(pr[$&k]) > worst
      let worst = abs(pr[$&k])
    end
  end
  let k = k + 1
end
let dt_worst_ps = worst*1e12
let se = 0
let k = npr - 10
repeat 10
  let se = se + pr[$&k]
  let k = k + 1
end
let dt_end_ps = se/10*1e12

* ---- MISS delay and the VC step across the hold
meas tran tlr when v(ref)=0.9 rise=1 td=0.999u > /dev/null
meas tran tmiss when v(miss)=0.9 rise=1 td=1.01u > /dev/null
let miss_ns = (tmiss - tlr)*1e9
meas tran vcb find v(xdbl.vc) at=1.0u > /dev/null
meas tran vca find v(xdbl.vc) at=1.401u > /dev/null
let vc_jump_mv = (vca - vcb)*1e3
echo "dt_before_ps = $&dt_before_ps"
echo "dt_release_ps = $&dt_release_ps"
echo "dt_worst_ps = $&dt_worst_ps"
echo "dt_end_ps = $&dt_end_ps"
echo "miss_ns = $&miss_ns"
echo "vc_jump_mv = $&vc_jump_mv"
.endc
.end
