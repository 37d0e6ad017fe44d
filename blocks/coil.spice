* coil: the oscillator's differential inductor as a pi model (ideal elements; never drawn).
* L = 1.0 nH differential with Q = 10 at 3.2 GHz: series R = w*L/Q = 2.01 Ohm, split in two
* halves so that the model stays symmetric (equivalent parallel R_p = Q*w*L = 201 Ohm differential).
* The pi ends carry the winding's capacitance to the substrate.
.subckt coil VCOP VCON VSS
L1 VCOP n1 0.5n           ; half of the 1.0 nH differential inductance
R1 n1 n2 2.01             ; series loss for Q = 10 at 3.2 GHz (2*pi*3.2G*1n/10)
L2 n2 VCON 0.5n           ; second half, keeps the two ends symmetric
Cp1 VCOP VSS 20f          ; pi end: winding to substrate, about 20 fF for a 1 nH spiral
Cp2 VCON VSS 20f          ; pi end, the other side
.ends coil
