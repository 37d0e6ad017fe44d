* ------------------------------------------------------------------------------------------
* lpf.spice -- loop filter with its preset switches
* ------------------------------------------------------------------------------------------
* Device lines: W and L in um (the kit sets scale=1u).
.subckt lpf VCTRL PRESET VPRE VSS
* R: 8.0 kohm of 2 um wide high-po poly (325 ohm/sq, ~160 ohm of heads); the bias generator's
* poly, so the pump's gm*R tracks
XR1 VCTRL nz VSS sky130_fd_pr__res_high_po W=2 L=48
* C1: 80 pF, four 100 x 100 um MIM plates (20 pF each), bottom plate on VSS
XC1a nz VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XC1b nz VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XC1c nz VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XC1d nz VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100
* C2: 4 pF, one 44.6 x 44.6 um MIM plate
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6
* ---- preset switches: VCTRL and C1's top (nz) each through its own, since R*C1 = 0.64 us is
* too slow for a 2 us preset. Low-Vt NMOS, gate PRESET (0 / VDD), so no VDD pin.
* W/L = 80 for fs_cold, where VPRE = 1.05 V leaves almost no overdrive: W=10 took 4.5 us; W=40
* settles 0.4 -> 1.05 V to 5 mV in ~1.3 us (0.35 us at ss_hot). L=0.5, not 0.15: the kit's short
* low-Vt NMOS has the higher Vt. Off, the gate (0 V) sits >= 0.4 V below both sides: junction
* leakage only.
XS1 VCTRL PRESET VPRE VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XS2 nz PRESET VPRE VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
.ends lpf
