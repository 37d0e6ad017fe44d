// ------------------------------------------------------------------------------------------
// ckdiv_ph.va -- the divider's output from the phase state
// ------------------------------------------------------------------------------------------
// CKDIV rises where the oscillator's total phase fnom t + ph + d0 passes a multiple of ndiv:
//     V(ckdiv) = vdd/2 * (1 + tanh(gain * sin(2 pi (fnom t + ph + d0) / ndiv)))
// Its level is an algebraic function of ph, so no error estimate places a time point at its
// edges: the next point after a rising crossing can be a whole maximum step (1 ns) late. While
// en is high (the FLL runs, its PFD compares this edge with REF's), the step is bounded as the
// rising edge nears: to a fraction `a` of the time left (estimated at fnom) plus tlate, so that
// a point lands within about tlate after the crossing.
`include "disciplines.vams"
`include "constants.vams"

module ckdiv_ph(ckdiv, ph, en);
  inout ckdiv;
  input ph, en;
  electrical ckdiv, ph, en;

  parameter real fnom  = 3.2e9;   // carrier of the phase state [Hz]
  parameter real ndiv  = 32.0;    // division ratio
  parameter real d0    = 0.0;     // the divider's state at t = 0 [oscillator cycles]
  parameter real vdd   = 1.8;     // output high level [V]
  parameter real gain  = 40.0;    // steepness of the edges
  parameter real vth   = 0.9;     // logic threshold of en [V]
  parameter real twin  = 2e-9;    // bound the step once the edge is this near [s]
  parameter real a     = 0.8;     // fraction of the time left a step may take
  parameter real tlate = 2e-12;   // a point at most about this long after the edge [s]

  real y, dt;

  analog begin
    y = (fnom * $abstime + V(ph) + d0) / ndiv;
    V(ckdiv) <+ 0.5 * vdd * (1.0 + tanh(gain * sin(`M_TWO_PI * y)));
    dt = (1.0 - (y - floor(y))) * ndiv / fnom;
    if (V(en) > vth && dt < twin)
      $bound_step(a * dt + tlate);
  end
endmodule
