* pfd: phase-frequency detector of the frequency-locked helper.
* Two kit reset flip-flops with D tied high, clocked by REF's and CKDIV's rising edges; the AND of
* UP and DN (a NAND, since RESET_B is active low) clears both through a delay. The delay makes the
* reset pulse long enough that both flip-flops reach full swing and reset together (no dead zone of
* the detector itself: the dead zone is the pump's, on the exclusive part of UP and DN), and it sets
* the width of UP AND DN, which dzcp uses as its once-a-cycle clock.
* REF: 100 MHz, high about 2.5 ns, rising edge is the timing edge. CKDIV: 100 MHz from div32.
.subckt pfd REF CKDIV UP DN VDD VSS
Xup REF VDD rstb VSS VSS VDD VDD UP sky130_fd_sc_hd__dfrtp_1 $ REF's rising edge sets UP; _1: UP drives only dzcp's few gates
Xdn CKDIV VDD rstb VSS VSS VDD VDD DN sky130_fd_sc_hd__dfrtp_1 $ CKDIV's rising edge sets DN; same cell as Xup: equal delays
Xand UP DN VSS VSS VDD VDD rstn sky130_fd_sc_hd__nand2_1 $ the AND of UP and DN, active low
Xdly rstn VSS VSS VDD VDD rstb sky130_fd_sc_hd__dlygate4sd1_1 $ reset delay: both outputs reach the rail before the reset
Cw_up UP VSS 5f $ * wire load
Cw_dn DN VSS 5f $ * wire load
Cw_rstn rstn VSS 2f $ * wire load
Cw_rstb rstb VSS 5f $ * wire load
.ends pfd
