// ------------------------------------------------------------------------------------------
// vco_ph.va -- behavioural oscillator of the loop model, a phase state
// ------------------------------------------------------------------------------------------
// The state is the excess phase ph (in cycles) over a carrier fnom:
//     d ph / dt = f(VCTRL, B) - fnom
//     V(VCOP) - V(VCON) = amp * sin(2 pi (fnom t + ph))
// so the oscillator's timing error is -ph / fnom, read directly off the node ph.
// OpenVAF compiles continuous-time Verilog-A only (no cross, timer, transition, idtmod or
// absdelay), hence the state equation rather than an event model.
//
// Frequency of bank code n (B3..B0 read as a binary number, a 1 adds capacitance):
//     f(n, v) = ftop / sqrt(1 + rstep * n) * (1 + k1 (v - v0) + k2 (v - v0)^2 + k3 (v - v0)^3)
// ftop, rstep come from the oscillator bench's band table; k1..k3 from its tuning curve of the
// band in use, at the same corner. The outputs have the tank's source impedance rout.
`include "disciplines.vams"
`include "constants.vams"

module vco_ph(vcop, vcon, vctrl, b3, b2, b1, b0, ph);
  inout vcop, vcon, ph;
  input vctrl, b3, b2, b1, b0;
  electrical vcop, vcon, vctrl, b3, b2, b1, b0, ph;

  parameter real fnom  = 3.2e9;   // carrier of the phase state [Hz]
  parameter real ftop  = 3.6e9;   // code 0 at v0 [Hz]
  parameter real rstep = 0.016;   // relative tank capacitance added per code step
  parameter real k1    = 0.02;    // relative tuning slope at v0 [1/V]
  parameter real k2    = 0.0;     // [1/V^2]
  parameter real k3    = 0.0;     // [1/V^3]
  parameter real v0    = 0.9;     // centre of the fit [V]
  parameter real vth   = 0.9;     // logic threshold of the bank bits [V]
  parameter real amp   = 1.0;     // differential peak amplitude [V]
  parameter real vcm   = 0.9;     // common mode of the tank [V]
  parameter real rout  = 100.0;   // source impedance of each side [Ohm]
  parameter real cph   = 1e-12;   // scale of the phase equation (keeps its current small)

  real code, dv, f, th;

  analog begin
    code = 8.0 * (V(b3) > vth) + 4.0 * (V(b2) > vth) + 2.0 * (V(b1) > vth) + 1.0 * (V(b0) > vth);
    dv = V(vctrl) - v0;
    f = ftop / sqrt(1.0 + rstep * code) * (1.0 + k1 * dv + k2 * dv * dv + k3 * dv * dv * dv);
    // phase state: cph * d(ph)/dt = cph * (f - fnom)
    I(ph) <+ cph * (ddt(V(ph)) - (f - fnom));
    th = `M_TWO_PI * (fnom * $abstime + V(ph));
    I(vcop) <+ (V(vcop) - (vcm + 0.5 * amp * sin(th))) / rout;
    I(vcon) <+ (V(vcon) - (vcm - 0.5 * amp * sin(th))) / rout;
  end
endmodule
