* ------------------------------------------------------------------------------------------
* coil.spice -- the tank's differential inductor, pi model
* ------------------------------------------------------------------------------------------
* Ideal elements, never drawn: 1.0 nH, Q = 10 at 3.2 GHz (R_p = Q w L = 201 Ohm differential).
.subckt coil VCOP VCON VSS
L1 VCOP n1 0.5n           ; half of the 1.0 nH differential inductance
R1 n1 n2 2.01             ; series loss for Q = 10 at 3.2 GHz (2*pi*3.2G*1n/10)
L2 n2 VCON 0.5n           ; second half, keeps the two ends symmetric
Cp1 VCOP VSS 20f          ; pi end: winding to substrate, about 20 fF for a 1 nH spiral
Cp2 VCON VSS 20f          ; pi end, the other side
.ends coil
