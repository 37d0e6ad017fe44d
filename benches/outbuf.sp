outbuf bench: ideal tank drive, duty, power, and the gate opened and closed at 32 phases
* ------------------------------------------------------------------------------------------
* outbuf.sp -- outbuf: duty, narrowest pulse, power, gate at 32 phases
* ------------------------------------------------------------------------------------------
.param tper = 312.5p
V1 VDD 0 {vdd}
* ---- tank: 0.5 V a side, CM 0.9 V, 100 Ohm a side
VP vp 0 sin(0.9 0.5 3.2g 0 0 0)
VN vn 0 sin(0.9 0.5 3.2g 0 0 180)
RP vp VCOP 100
RN vn VCON 100
* ---- GATE = VGA + VGB, never high together. VGA: 4 ns (self-biases settled) to 8 ns, steady running.
* ---- VGB: from 10 ns, 5 cycles high every 10 + 1/32 cycles, 32 times: the gate opens and closes
* ---- at 32 phases over one period (64 events in one transient)
VGA ga 0 pwl(0 0 4n 0 4.02n {vdd} 8n {vdd} 8.02n 0)
VGB GATE ga pulse(0 {vdd} 10n 20p 20p {5*tper-20p} {10*tper+tper/32})
XB VCOP VCON GATE CLKOUTP CLKOUTN VDD 0 outbuf
* ---- the specification's output load
CLP CLKOUTP 0 200f
CLN CLKOUTN 0 200f
.option method=trap
.control
set num_threads=1
save v(clkoutp) v(clkoutn) i(v1) v(vdd)
* 200 steps a cycle: edges are read to the ps
tran 1.5p 111n 0 1.5p
let tp = 312.5e-12
let vdd_v = mean(v(vdd))
let vh = vdd_v/2
let vlo = 0.1*vdd_v
let vhi = 0.9*vdd_v
* crossings of each output at 10 %, 50 % and 90 % of VDD (rising), counted on the samples
let hp5 = v(clkoutp) gt vh
let hp1 = v(clkoutp) gt vlo
let hp9 = v(clkoutp) gt vhi
let hn5 = v(clkoutn) gt vh
let hn1 = v(clkoutn) gt vlo
let hn9 = v(clkoutn) gt vhi
let np = length(hp5)
let m = np - 1
* edges counted from 3.9 ns, before the gate first opens: until then the buffer starts up (its
* self-biased stages settle from their operating points, about 3 ns at ss_hot, and the latch's
* state is arbitrary until GATE low has passed the flip-flops); every meas below uses td
* counts rounded to integers: mean() * m carries the sum's rounding
let tw = time[1,m] gt 3.9e-9
let nrp = floor(mean(((hp5[1,m] - hp5[0,m-1]) gt 0)*tw)*m + 0.5)
let nfp = floor(mean(((hp5[1,m] - hp5[0,m-1]) lt 0)*tw)*m + 0.5)
let nrp1 = floor(mean(((hp1[1,m] - hp1[0,m-1]) gt 0)*tw)*m + 0.5)
let nrp9 = floor(mean(((hp9[1,m] - hp9[0,m-1]) gt 0)*tw)*m + 0.5)
let nrn = floor(mean(((hn5[1,m] - hn5[0,m-1]) gt 0)*tw)*m + 0.5)
let nfn = floor(mean(((hn5[1,m] - hn5[0,m-1]) lt 0)*tw)*m + 0.5)
let nrn1 = floor(mean(((hn1[1,m] - hn1[0,m-1]) gt 0)*tw)*m + 0.5)
let nrn9 = floor(mean(((hn9[1,m] - hn9[0,m-1]) gt 0)*tw)*m + 0.5)
echo "edges P rise $&nrp fall $&nfp (10%: $&nrp1, 90%: $&nrp9); N rise $&nrn fall $&nfn (10%: $&nrn1, 90%: $&nrn9)"
* power while running: 10 whole cycles inside the first open window
meas tran ivdd avg i(v1) from=4.6875n to=7.8125n > meas.out
let pw_mw = -ivdd*vdd_v*1e3
* every pulse after 3.9 ns: P starts low (first edge rises), N starts high (first edge falls); the run ends
* with the gate closed, so each output has as many rising as falling edges
let wmin = tp
let hsum = 0
let k = 1
while k le nrp
  meas tran w trig v(clkoutp) val=$&vh td=3.9n rise=$&k targ v(clkoutp) val=$&vh td=3.9n fall=$&k > meas.out
  let hsum = hsum + w
  if w lt wmin
    let wmin = w
  end
  if k lt nrp
    let k1 = k + 1
    meas tran w trig v(clkoutp) val=$&vh td=3.9n fall=$&k targ v(clkoutp) val=$&vh td=3.9n rise=$&k1 > meas.out
    if w lt wmin
      let wmin = w
    end
  end
  let k = k + 1
end
let k = 1
while k le nfn
  meas tran w trig v(clkoutn) val=$&vh td=3.9n fall=$&k targ v(clkoutn) val=$&vh td=3.9n rise=$&k > meas.out
  if w lt wmin
    let wmin = w
  end
  if k lt nfn
    let k1 = k + 1
    meas tran w trig v(clkoutn) val=$&vh td=3.9n rise=$&k targ v(clkoutn) val=$&vh td=3.9n fall=$&k1 > meas.out
    if w lt wmin
      let wmin = w
    end
  end
  let k = k + 1
end
let minpct = 100*wmin/tp
* a partial pulse (crosses 10 % or 90 % but not 50 %) is a runt: narrowest pulse 0
if nrp1 ne nrp
  let minpct = 0
end
if nrp9 ne nrp
  let minpct = 0
end
if nrn1 ne nrn
  let minpct = 0
end
if nrn9 ne nrn
  let minpct = 0
end
let duty_ps = (hsum/nrp - tp/2)*1e12
* CLKOUTP and CLKOUTN complementary: as many pulses on each (a gate event that opens or closes
* one output a cycle before the other shows as pn_pulse_diff, printed here; no row reads it yet)
let pn_diff = nrp - nrn
* figures only from a run that counted the expected pulses (~13 + 32 x 4..6 on CLKOUTP)
if nrp ge 140
  if nrp eq nfp
    if nrn eq nfn
      echo "duty_err_ps = $&duty_ps"
      echo "min_pulse_pct = $&minpct"
      echo "power_mw = $&pw_mw"
      echo "n_pulses = $&nrp"
      echo "pn_pulse_diff = $&pn_diff"
    end
  end
end
.endc
.end
