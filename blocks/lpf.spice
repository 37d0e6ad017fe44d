* lpf: the loop filter. R 8 kohm in series with C1 80 pF, and C2 4 pF, from VCTRL to VSS.
* R is high-po poly like the bias generator's R, so the pump's gm*R tracks; C1 and C2 are MIM.
* PRESET high ties VCTRL and C1's top (nz) to VPRE, each through its own switch, so C1
* charges through its switch rather than through R (R*C1 alone is 0.64 us, too slow for a
* 2 us preset). No VDD pin: the switches are low-Vt NMOS whose gate is PRESET (0 / VDD), sized
* to pass up to 1.05 V at every corner; off, their gate sits at 0 V with both sides at >= 0.4 V,
* so their Vgs is below -0.4 V and their leakage is junction leakage only.
* Device lines: W and L in um (the kit sets scale=1u).
.subckt lpf VCTRL PRESET VPRE VSS
* R: 2 um wide high-po poly (325 ohm/sq, ~160 ohm of heads): 8.0 kohm
XR1 VCTRL nz VSS sky130_fd_pr__res_high_po W=2 L=48
* C1: 80 pF, four 100 x 100 um MIM plates (20 pF each), bottom plate on VSS
XC1a nz VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XC1b nz VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XC1c nz VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XC1d nz VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100
* C2: 4 pF, one 44.6 x 44.6 um MIM plate
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6
* preset switches: W/L = 80. The worst corner is fs_cold (slow NMOS, -40 C, 1.71 V), where
* passing VPRE = 1.05 V leaves them almost no overdrive: W=10 took 4.5 us there; W=40 settles
* a 0.4 -> 1.05 V preset to 5 mV in ~1.3 us (0.35 us at ss_hot). L=0.5, not 0.15: the kit's
* short low-Vt NMOS has the higher Vt. Off, their gate (0 V) sits >= 0.4 V below both sides.
XS1 VCTRL PRESET VPRE VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XS2 nz PRESET VPRE VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
.ends lpf
