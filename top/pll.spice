* ------------------------------------------------------------------------------------------
* pll.spice -- the PLL's parents, wiring only
* ------------------------------------------------------------------------------------------

* ---- pll_core: the loop around the oscillator (the settle bench runs it with the fitted one)
.subckt pll_core REF BIAS_EN G1 G0 PRESET PSEL1 PSEL0 FLL_EN SS_EN CKDIV INDZ PHOK VCTRL VCOP VCON
+ IB_VCO IB_DBL IB_INT VHALF VDD VSS
xbias BIAS_EN PSEL1 PSEL0 IB_VCO IB_DBL IB_INT IB_CP IB_FLL VHALF VPRE VDD VSS bias
xsspd_cp VCOP VCON REF SS_EN G1 G0 IB_CP VCTRL SP SN PULSE VDD VSS sspd_cp
xlpf VCTRL PRESET VPRE VSS lpf
xpfd REF CKDIV UP DN VDD VSS pfd
xdz UP DN FLL_EN IB_FLL INDZ VCTRL VDD VSS dzcp
xld SP SN REF PHOK VDD VSS lockdet
* routes between blocks (estimated until the top is drawn)
Cw_ref REF VSS 30f $ * wire load
Cw_vctrl VCTRL VSS 100f $ * wire load
.ends pll_core

* ---- pll: the whole analog IP; the logic's outputs are its ports (DCC_RUN drives RSTN);
* ---- VCTRL, VCOP and VCON are test ports, open in use
.subckt pll XTAL RSTN BIAS_EN DCC_HOLD INT_RST DCC_REBASE B3 B2 B1 B0 G1 G0 PRESET PSEL1 PSEL0 FLL_EN
+ SS_EN GATE CLK_XTAL CKDIV INDZ PHOK MISS CLKOUTP CLKOUTN VCTRL VCOP VCON VDD VSS
xxbuf XTAL CLK_XTAL VDD VSS xbuf
xdbl XTAL RSTN DCC_HOLD INT_RST DCC_REBASE IB_DBL IB_INT VHALF REF MISS VDD VSS doubler
xcore REF BIAS_EN G1 G0 PRESET PSEL1 PSEL0 FLL_EN SS_EN CKDIV INDZ PHOK VCTRL VCOP VCON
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
