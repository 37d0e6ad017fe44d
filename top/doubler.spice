* doubler: the dual-edge reference doubler with its duty-cycle-correction loop (wiring only).
* XTAL (50 MHz sine) -> dbl_slicer -> REF (100 MHz, timing on its rising edge)
* REF -> dbl_toggle -> T/TB (alternate half-periods), SW/SWB (chopper swap), MISS
* T/TB -> dbl_integrator -> EP/EN -> dbl_corrector -> VC, the slicer's threshold.
* HOLD freezes the integrator and the corrector (the logic drives it with DCC_HOLD, which
* includes MISS); INT_RST clears the integrator;
* RSTN holds the toggle (T low).
.subckt doubler XTAL RSTN HOLD INT_RST IB_DBL IB_INT VHALF REF MISS VDD VSS
xslc XTAL vc sw swb IB_DBL REF VDD VSS dbl_slicer
xtgl REF RSTN t tb sw swb MISS VDD VSS dbl_toggle
xint t tb IB_INT HOLD INT_RST ep en VDD VSS dbl_integrator
xcor ep en t HOLD VHALF vc VDD VSS dbl_corrector
.ends doubler
