* ------------------------------------------------------------------------------------------
* dbl_slicer.spice -- the doubler's slicer: XTAL against VC, chopped
* ------------------------------------------------------------------------------------------
.subckt dbl_slicer XTAL VC SW SWB IB REF VDD VSS

* ---- bias: 20 uA diode, mirrored x15 (stage 1 tail) and x10 (stage 2 tail)
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1          $ 20 uA diode, L=1 for mirror accuracy
XMT1 tail1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=1 nf=1      $ 300 uA stage-1 tail (x15)
XMT2 tail2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1      $ 200 uA stage-2 tail (x10)

* ---- stage 1: lvt pair (XTAL swings 0.3-1.5 V, VC 0.8-1.0 V: the tail needs headroom), poly loads
XM1 o1n XTAL tail1 VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.3 nf=2 $ gm ~2 mS at 150 uA; L=0.3 for matching and flicker
XM2 o1p VC tail1 VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.3 nf=2   $ matched to XM1; VC sees only this gate
XR1 VDD o1n VSS sky130_fd_pr__res_high_po W=1 L=7 $ ~2.4 kOhm: 0.7 V full swing, gain ~4, pole ~1 GHz
XR2 VDD o1p VSS sky130_fd_pr__res_high_po W=1 L=7 $ matched to XR1
Cw_o1n o1n VSS 5f $ * wire load
Cw_o1p o1p VSS 5f $ * wire load

* ---- chopper: transmission gates from (o1p, o1n) to the second stage's inputs (a2, b2), so both
* ---- crystal crossings of VC give the same rising edge at REF; o1 sits at 1.1-1.8 V (lvt pfets).
* At the pair's outputs, not at its inputs as in the dual-edge doubling thesis (Fig. 3.8): there VC
* met a gate that had followed the crystal 0.4-0.6 V away, ~120 fC a crystal period in
* simulation, and moved VC 0.2 V off VHALF + (EP - EN). The pair's offset moves both crossings
* alike; the correction loop takes it out.
XTG1n o1p SWB a2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1       $ SW low: a2 = o1p (high while XTAL > VC)
XTG1p o1p SW a2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1    $ lvt pfet: conducts near the top rail
XTG2n o1n SWB b2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1       $ SW low: b2 = o1n
XTG2p o1n SW b2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1    $ all four gates alike: symmetric swap
XTG3n o1n SW a2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1        $ SW high: a2 = o1n (high while XTAL < VC)
XTG3p o1n SWB a2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1  $ other half of the gate above
XTG4n o1p SW b2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1        $ SW high: b2 = o1p
XTG4p o1p SWB b2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1  $ other half of the gate above
Cw_a2 a2 VSS 4f $ * wire load
Cw_b2 b2 VSS 4f $ * wire load

* ---- stage 2: pair with mirror load to a single-ended output (high when a2 > b2)
XM3 d3 a2 tail2 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.3 nf=2      $ non-inverting input (diode side of the mirror)
XM4 o2 b2 tail2 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.3 nf=2      $ inverting input: o2 high when a2 > b2
XM5 d3 d3 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2        $ mirror diode, 100 uA (lvt: d3 ~1.05 V keeps the pair saturated)
XM6 o2 d3 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2        $ mirror output
Cw_o2 o2 VSS 3f $ * wire load
Cw_d3 d3 VSS 3f $ * wire load

* ---- four inverters to CMOS: each restores the edge, so REF's edge has the same shape after
* ---- either crystal crossing (the first stage's common mode moves differently at the two); REF
* ---- drives the toggle, detector, pfd and a 30 fF route (about 80 fF)
XI1p n1 o2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1      $ first inverter, small load on o2
XI1n n1 o2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1  $ other half of the gate above
XI2p n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1  $ second inverter, same size as the first
XI2n n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1  $ other half of the gate above
XI3p n3 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1      $ taper x2
XI3n n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1  $ other half of the gate above
XI4p REF n3 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2    $ driver: ~40 ps edge into 80 fF
XI4n REF n3 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1  $ other half of the gate above
Cw_n1 n1 VSS 2f $ * wire load
Cw_n2 n2 VSS 2f $ * wire load
Cw_n3 n3 VSS 2f $ * wire load
.ends dbl_slicer
