* ------------------------------------------------------------------------------------------
* pfd.spice -- phase-frequency detector of the frequency-locked helper
* ------------------------------------------------------------------------------------------
.subckt pfd REF CKDIV UP DN VDD VSS
Xup REF VDD rstb VSS VSS VDD VDD UP sky130_fd_sc_hd__dfrtp_1 $ REF's rising edge sets UP; _1: UP drives only dzcp's few gates
Xdn CKDIV VDD rstb VSS VSS VDD VDD DN sky130_fd_sc_hd__dfrtp_1 $ CKDIV's rising edge sets DN; same cell as Xup: equal delays
Xand UP DN VSS VSS VDD VDD rstn sky130_fd_sc_hd__nand2_1 $ the AND of UP and DN, active low
Xdly rstn VSS VSS VDD VDD rstb sky130_fd_sc_hd__dlygate4sd1_1 $ reset delay: full swing first (no dead zone here); UP.DN's width is dzcp's clock
Cw_up UP VSS 5f $ * wire load
Cw_dn DN VSS 5f $ * wire load
Cw_rstn rstn VSS 2f $ * wire load
Cw_rstb rstb VSS 5f $ * wire load
.ends pfd
