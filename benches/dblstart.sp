dblstart: the doubler from a discharged hold capacitor, reset and released as the logic drives it
* ------------------------------------------------------------------------------------------
* dblstart.sp -- doubler: discharged hold, start-up reset, release, correction
* ------------------------------------------------------------------------------------------
.include $ROOT/top/doubler.spice

* ---- crystal: 1.0 Vpp sine whose mean gives duty {duty} at VDD/2, through 200 Ohm into 2 pF,
* ---- from its trough at time zero (rising crossings of its mean at 5 ns + k 20 ns); xbuf on XTAL
.param dty = {duty}
.param vm = {vdd/2 + 0.5*sin(3.14159265358979*(dty - 0.5))}
V1 VDD 0 {vdd}
Vx xs 0 SIN({vm} 0.5 50MEG 0 0 -90)
Rx xs XTAL 200
Cx XTAL 0 2p
xxb XTAL CLK_XTAL VDD 0 xbuf

* ---- the bias block as the top connects it (enabled, VPRE at VHALF): IB_DBL, IB_INT and VHALF;
* ---- its other current outputs into 0.7 V stand-ins
xbias VDD 0 0 ibvco ibdbl ibint ibcp ibfll VHALF vpre VDD 0 bias
Vrv ibvco 0 0.7
Vrc ibcp 0 0.7
Vrf ibfll 0 0.7

* ---- the logic's start (rtl/pll_ctrl.sv), on CLK_XTAL's rising edges 1.5 ns after the source's
* ---- rising crossings (the 200 Ohm / 2 pF pole, the crystal buffer and a flip-flop): the bias
* ---- step's last five cycles with RSTN and INT_RST low (INT_RST high only in the operating
* ---- point and the first 0.1 ns), then INT_RST for T_INTRST = 4 cycles, and on one edge INT_RST
* ---- falls and RSTN rises; DCC_HOLD is MISS through the logic's OR (hold_q and the loss state low)
.param tc1 = 6.5n
.param tir = {tc1 + 5*20n}
.param trl = {tir + 4*20n}
.csparam trlc={trl}
Vir INT_RST 0 PWL(0 {vdd} 0.1n 0 {tir} 0 {tir + 0.1n} {vdd} {trl} {vdd} {trl + 0.1n} 0)
Vrst RSTN 0 PWL(0 0 {trl} 0 {trl + 0.1n} {vdd})
Xor 0 MISS 0 0 VDD VDD HOLD sky130_fd_sc_hd__or2_1
xdbl XTAL RSTN HOLD INT_RST 0 ibdbl ibint VHALF REF MISS VDD 0 doubler
* REF's load: sspd_cp and pfd inputs and a 30 fF route
Cref REF 0 80f
* ---- the hold capacitor discharged, as a power-up leaves it: VC at 0 V in the operating point
.ic v(xdbl.vc)=0
.csparam vddc={vdd}
* trtol=1 and 20 ps steps: 50 ps steps leave -15 to -35 ps at ff_cold; 20 ps steps leave up to
* -8 ps there (duty 0.50), where 10 ps steps read 0
.option method=trap trtol=1

.control
set num_threads=1
save v(ref) v(xdbl.t) v(xdbl.vc) v(vhalf) v(miss) i(v1)
tran 20p 3.03u 0 20p

* ---- VC at 1 ns (the operating point's .ic held), and VC - VHALF 5 ns after the release
meas tran vc0 find v(xdbl.vc) at=1n > /dev/null
if vc0 gt 0.05
  echo "Error: VC starts at $&vc0 V, not discharged"
  quit 2
end
let trv = trlc + 5n
meas tran vcr find v(xdbl.vc) at=$&trv > /dev/null
meas tran vhr find v(vhalf) at=$&trv > /dev/null
let vc_release_mv = (vcr - vhr)*1e3
echo "vc_release_mv = $&vc_release_mv"

* ---- REF's rising edges from 2.6 us to the run's end (about 40 periods: 2.6-2.8 and 2.8-3.0 us,
* ---- fewer where the doubling is lost), and T's level 2 ns after each; the first edge past the
* ---- run's end fails its measure (tx in may_fail) and ends the list
let t0 = 2.6u
let tm = 2.8u
let te = vector(64)
let vt = vector(64)
let nedg = 0
let k = 0
repeat 64
  let kk = k + 1
  let tx = -1
  meas tran tx when v(ref)=0.9 rise=$&kk td=$&t0 > /dev/null
  if tx < t0
    break
  end
  let tq = tx + 2n
  if tq > 3.03u
    break
  end
  let te[$&k] = tx
  meas tran vy find v(xdbl.t) at=$&tq > /dev/null
  let vt[$&k] = vy
  let nedg = k + 1
  let k = k + 1
end
if nedg < 5
  echo "Error: REF has $&nedg rising edges after 2.6 us"
  quit 2
end

* ---- T1 (the period after T rose) minus T2: the mean over each window's periods, the largest
* ---- single pair's in the last, and REF's shortest and longest period there
let s1a = 0
let n1a = 0
let s2a = 0
let n2a = 0
let s1b = 0
let n1b = 0
let s2b = 0
let n2b = 0
let pmin = 1
let pmax = 0
let dpw = 0
let nper = nedg - 1
let k = 0
repeat 63
  if k >= nper
    break
  end
  let kn = k + 1
  let per = te[$&kn] - te[$&k]
  let up = vt[$&k] gt 0.9
  if te[$&k] < tm
    let s1a = s1a + up*per
    let n1a = n1a + up
    let s2a = s2a + (1 - up)*per
    let n2a = n2a + 1 - up
  else
    let s1b = s1b + up*per
    let n1b = n1b + up
    let s2b = s2b + (1 - up)*per
    let n2b = n2b + 1 - up
    if per < pmin
      let pmin = per
    end
    if per > pmax
      let pmax = per
    end
    if (up > 0) & (kn < nper)
      let kn2 = k + 2
      let dp = per - (te[$&kn2] - te[$&kn])
      if abs(dp) > abs(dpw)
        let dpw = dp
      end
    end
  end
  let k = k + 1
end
if (n1a < 3) | (n2a < 3) | (n1b < 3) | (n2b < 3)
  echo "Error: T does not alternate with REF"
  quit 2
end
* printed to 0.01 ps: a numerical zero would otherwise print as 1e-10
let dt_early_ps = floor((s1a/n1a - s2a/n2a)*1e14 + 0.5)/100
let dt_ps = floor((s1b/n1b - s2b/n2b)*1e14 + 0.5)/100
let dt_pair_ps = floor(dpw*1e14 + 0.5)/100
let ref_pmin_ns = pmin*1e9
let ref_pmax_ns = pmax*1e9

* ---- VC - VHALF over the last window, and MISS anywhere after the release
let tw0 = tm
let tw1 = te[$&nper]
let vcd = v(xdbl.vc) - v(vhalf)
meas tran vcavg avg vcd from=$&tw0 to=$&tw1 > /dev/null
let vc_mv = vcavg*1e3
let tmr = trlc + 20n
meas tran missmax max v(miss) from=$&tmr to=$&tw1 > /dev/null
let miss_after_release = missmax gt 0.9
echo "dt_ps = $&dt_ps"
echo "dt_early_ps = $&dt_early_ps"
echo "dt_pair_ps = $&dt_pair_ps"
echo "ref_pmin_ns = $&ref_pmin_ns"
echo "ref_pmax_ns = $&ref_pmax_ns"
echo "vc_mv = $&vc_mv"
echo "miss_after_release = $&miss_after_release"
.endc
.end
