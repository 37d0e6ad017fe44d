* xbuf: crystal squarer for the logic. Self-biased, so it runs before the bias block.
* Stage 1: an inverter biased at its own trip point by a 1 MOhm poly feedback resistor, fed
* through a 100 fF MIM: the coupling removes the crystal's mean (up to ~80 mV off VDD/2).
* While it switches, the feedback sets the mean of its input to the mean of its rail-to-rail
* output, so its trip point is sized at VDD/2: then that mean is VDD/2 at 50 % duty
* (a trip point off by dV gives a duty error of about dV / 3.2 V).
* Stage 2: a Schmitt trigger with a ~0.2 V window centred on stage 1's rest point. While the
* crystal runs, stage 1 swings rail to rail through the window; when the crystal stops (or
* dies away), stage 1 settles inside the window and the Schmitt holds its last state: one
* clean edge per crossing, no chatter on noise, no runt pulses.
* Stages 3 and 4 square the Schmitt's edges and drive the logic's clock input (~20 fF).
* Four inversions: CLK_XTAL rises at XTAL's rising mean crossing (plus the delay).
.subckt xbuf XTAL CLK_XTAL VDD VSS
XCC XTAL a sky130_fd_pr__cap_mim_m3_1 W=7 L=7 ; ~100 fF coupling: ~25 fF seen at XTAL, ~85 % of the swing on a
XRF a b VSS sky130_fd_pr__res_xhigh_po W=0.35 L=150 ; ~1 MOhm: biases a at the trip point, HP corner ~1.5 MHz
* ---- stage 1: self-biased amplifier, gain ~20 at its trip point
XM1N b a VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.35 nf=1 ; L = 0.35 keeps the crowbar current ~40 uA
XM1P b a VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.4 L=0.35 nf=1 ; lvt, sized for a trip point at VDD/2 (50 % duty, see above)
* ---- stage 2: Schmitt trigger, window ~0.82-0.98 V around stage 1's rest point (~0.9 V)
XM2A n1 b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ; lower NMOS of the stack
XM2B c b n1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ; upper NMOS of the stack
XM2C VDD c n1 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.35 nf=1 ; NMOS feedback: rising threshold ~0.98 V
XM2D p1 b VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ; upper PMOS; lvt: switches near VDD/2
XM2E c b p1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ; lower PMOS of the stack
XM2F VSS c p1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ; PMOS feedback: falling threshold ~0.82 V
* ---- stage 3 and 4: squaring and output driver
XM3N d c VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; restores the Schmitt's slow rising edge
XM3P d c VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; balanced inverter
XM4N CLK_XTAL d VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; drives ~20 fF in ~50 ps
XM4P CLK_XTAL d VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ; balanced rise and fall
Cw_a a VSS 1f $ * wire load
Cw_b b VSS 2f $ * wire load
Cw_c c VSS 2f $ * wire load
Cw_d d VSS 2f $ * wire load
Cw_n1 n1 VSS 1f $ * wire load
Cw_p1 p1 VSS 1f $ * wire load
.ends xbuf
