* ------------------------------------------------------------------------------------------
* doubler.spice -- the dual-edge reference doubler, wiring only
* ------------------------------------------------------------------------------------------
.subckt doubler XTAL RSTN HOLD INT_RST REBASE IB_DBL IB_INT VHALF REF MISS VDD VSS
xslc XTAL vc sw swb IB_DBL REF VDD VSS dbl_slicer
xtgl REF RSTN t tb sw swb MISS VDD VSS dbl_toggle
xint t tb IB_INT HOLD INT_RST REBASE vc ep en run VDD VSS dbl_integrator
xcor ep en t HOLD INT_RST run VHALF vc VDD VSS dbl_corrector
.ends doubler
