* ------------------------------------------------------------------------------------------
* xbuf.spice -- crystal squarer for the logic's clock
* ------------------------------------------------------------------------------------------
* Self-biased, so it runs before the bias block.
.subckt xbuf XTAL CLK_XTAL VDD VSS
* ---- input: the coupling removes the crystal's mean (up to ~80 mV off VDD/2); in switching, the
* feedback sets a's mean to b's, so a trip point at VDD/2 gives 50 % duty (dV off: ~dV/3.2 V)
XCC XTAL a sky130_fd_pr__cap_mim_m3_1 W=7 L=7 ; ~100 fF coupling: ~25 fF seen at XTAL, ~85 % of the swing on a
XRF a b VSS sky130_fd_pr__res_xhigh_po W=0.35 L=150 ; ~1 MOhm: biases a at the trip point, HP corner ~1.5 MHz
* ---- stage 1: self-biased amplifier, gain ~20 at its trip point
XM1N b a VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.35 nf=1 ; L = 0.35 keeps the crowbar current ~40 uA
XM1P b a VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.4 L=0.35 nf=1 ; lvt, sized for a trip point at VDD/2 (50 % duty)
* ---- stage 2: Schmitt trigger, window ~0.82-0.98 V around stage 1's rest point (~0.9 V); a
* stopped crystal leaves stage 1 inside the window and the last state held: one edge a crossing
XM2A n1 b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ; lower NMOS of the stack
XM2B c b n1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ; upper NMOS of the stack
XM2C VDD c n1 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.35 nf=1 ; NMOS feedback: rising threshold ~0.98 V
XM2D p1 b VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ; upper PMOS; lvt: switches near VDD/2
XM2E c b p1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ; lower PMOS of the stack
XM2F VSS c p1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ; PMOS feedback: falling threshold ~0.82 V
* ---- stages 3 and 4: squaring and driver; four inversions, CLK_XTAL rises with XTAL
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
