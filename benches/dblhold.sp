dblhold: leakage of the doubler's held nodes during a hold (R1)
* ------------------------------------------------------------------------------------------
* dblhold.sp -- doubler: droop of the held nodes in a hold
* ------------------------------------------------------------------------------------------
* HOLD high, the crystal at rest, the bridge in its dump: an operating point.
.param vm = {vdd/2}
V1 VDD 0 {vdd}
Vx XTAL 0 {vm}
Iidbl VDD ibdbl 20u
Iiint VDD ibint 20u
Vh VHALF 0 {vdd/2}
Vrst RSTN 0 {vdd}
Vhold HOLD 0 {vdd}
* the doubler's blocks wired as in top/doubler.spice, with the held nodes brought out
xslc XTAL vc sw swb ibdbl REF VDD 0 dbl_slicer
xtgl REF RSTN t tb sw swb MISS VDD 0 dbl_toggle
xint t tb ibint HOLD 0 0 vc ep en run VDD 0 dbl_integrator
xcor ep en t HOLD 0 run VHALF vc VDD 0 dbl_corrector
* junctions: the blocks' fets carry no drain or source area (the kit's ad, as, pd, ps default to
* 0), so the kit computes no junction leakage for them; the held nodes' diffusions stand here as
* off fets with both terminals on the node, with the areas of a minimum layout (0.29 um of
* diffusion beyond the gate)
* VC: n+ of the transfer switch (W 5, one side), the reset switch (W 10, one side) and the dummy
* (W 2.5, both sides)
Xjvn vc 0 vc 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9e-12 as=2.9e-12 pd=23e-6 ps=23e-6
* VC: p+ of the transfer switch (W 10, one side), the reset switch (W 20, one side) and the dummy
* (W 5, both sides), n-well at VDD
Xjvp vc VDD vc VDD sky130_fd_pr__pfet_01v8 W=20 L=0.35 ad=5.8e-12 as=5.8e-12 pd=43e-6 ps=43e-6
* ---- each held node forced at its lock value: the source's current is the node's leakage (a
* ---- droop well under 1 mV/ms is ~1e-6 V over a few us, below a transient's tolerances). fo - VC
* ---- = VHALF + k (EP - EN) - VC = +40 mV (k = 1), a plate state that a run-on leaves
Vvc vc 0 {vdd/2}
Vep ep 0 {vdd/2 + 0.06}
Ven en 0 {vdd/2 + 0.02}
* gmin 1e-15: the simulator's own 1e-12 S across each junction would read as ~1 pA of leakage
.option gmin=1e-15
.control
set num_threads=1
op
let ivc = -i(vvc)
let id = (-i(vep) + i(ven))/2
* droops, mV/ms, signed: VC on its 10 pF, EP - EN on 8.8 pF and
* half the plates' 1 pF; dt_200us_ps: |T1 - T2| after a 200 us hold, over the crystal's slope at
* its crossing (1.0 Vpp, 50 MHz: 157 mV/ns)
let vc_droop_mv_ms = ivc/10.1e-12
let d_droop_mv_ms = id/9.3e-12
let dt_200us_ps = 4*abs(vc_droop_mv_ms)*0.2/0.157
echo "vc_droop_mv_ms = $&vc_droop_mv_ms"
echo "d_droop_mv_ms = $&d_droop_mv_ms"
echo "dt_200us_ps = $&dt_200us_ps"
.endc
.end
