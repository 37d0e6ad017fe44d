* pll: the 3.2 GHz sub-sampling PLL, wiring only (the leaves are in blocks/, the doubler's
* leaves are wired in top/doubler.spice, which a deck includes first).
*
* pll_core holds the loop's own blocks around the oscillator: bias, detector, pump, filter,
* PFD and dead-zone pump, with REF and CKDIV as inputs, so that the settle bench can run them
* with the behavioural oscillator and divider. pll adds the crystal buffer, the doubler, the
* oscillator, its coil, the divider, the output buffer and the routes between blocks
* (estimated until the top is drawn: architecture, "Wire loads").
*
* The logic (pll_ctrl) is not part of these parents yet: its inputs and outputs are ports,
* driven and read by the benches.
*
*   inputs from the logic: RSTN BIAS_EN DCC_HOLD INT_RST B3..B0 G1 G0 PRESET PSEL1 PSEL0
*                          FLL_EN SS_EN GATE
*   outputs to the logic:  CLK_XTAL CKDIV INDZ MISS
*   DCC_HOLD is the logic's hold state OR'd with MISS (combinational, in the logic), so a
*   stopped crystal holds the doubler's integrator and corrector within 15 ns.
*   VCTRL, VCOP and VCON are ports too, left open in use: VCTRL is the analog test pin, which
*   benches read and the loop bench's free-running runs drive; VCOP/VCON let a bench probe the
*   tank and start it with a short current kick.

.subckt pll_core REF BIAS_EN G1 G0 PRESET PSEL1 PSEL0 FLL_EN SS_EN CKDIV INDZ VCTRL VCOP VCON
+ IB_VCO IB_DBL IB_INT VHALF VDD VSS
xbias BIAS_EN PSEL1 PSEL0 IB_VCO IB_DBL IB_INT IB_CP IB_FLL VHALF VPRE VDD VSS bias
xsspd VCOP VCON REF SS_EN SP SN PULSE VDD VSS sspd
xsscp SP SN PULSE SS_EN G1 G0 IB_CP VCTRL VDD VSS sscp
xlpf VCTRL PRESET VPRE VSS lpf
xpfd REF CKDIV UP DN VDD VSS pfd
xdz UP DN FLL_EN IB_FLL INDZ VCTRL VDD VSS dzcp
* routes between blocks
Cw_ref REF VSS 30f $ * wire load
Cw_vctrl VCTRL VSS 100f $ * wire load
.ends pll_core

.subckt pll XTAL RSTN BIAS_EN DCC_HOLD INT_RST B3 B2 B1 B0 G1 G0 PRESET PSEL1 PSEL0 FLL_EN
+ SS_EN GATE CLK_XTAL CKDIV INDZ MISS CLKOUTP CLKOUTN VCTRL VCOP VCON VDD VSS
xxbuf XTAL CLK_XTAL VDD VSS xbuf
xdbl XTAL RSTN DCC_HOLD INT_RST IB_DBL IB_INT VHALF REF MISS VDD VSS doubler
xcore REF BIAS_EN G1 G0 PRESET PSEL1 PSEL0 FLL_EN SS_EN CKDIV INDZ VCTRL VCOP VCON
+ IB_VCO IB_DBL IB_INT VHALF VDD VSS pll_core
xvco VCOP VCON VCTRL B3 B2 B1 B0 IB_VCO BIAS_EN VDD VSS vco
xcoil VCOP VCON VSS coil
xdiv VCOP VCON CKDIV VDD VSS div32
xob VCOP VCON GATE CLKOUTP CLKOUTN VDD VSS outbuf
* the tank's routes to the detector, the divider and the output buffer; CKDIV's to the PFD
* and the logic
Cw_vcop VCOP VSS 60f $ * wire load
Cw_vcon VCON VSS 60f $ * wire load
Cw_ckdiv CKDIV VSS 20f $ * wire load
.ends pll
