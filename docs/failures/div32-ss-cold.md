# div32: the DC-coupled input converter stopped dividing above 3.2 GHz at ss, 1.71 V, -40 C

**Seen.** At the extra corner ss_cold (ss, 1.71 V, -40 C, nominal passives; docs/corners-extra.md)
the bench `fll_div32` gave `div32_fmax_ghz = 3.2` against the 3.6 GHz target, and no divide at 3.6
GHz even at 0.4 V a side. A transient of the cell at 3.2 GHz at that corner, run in a folder
outside the repository, showed the converter's output `a` high for 34 % of the period and stage
1's clock `ck1` for 26 %. At 3.4 GHz `ck1` reached only 0.80 V, so stage 1 never toggled.

**Cause.** The input inverter took the tank's sine on its gate at the tank's common mode (VDD/2).
At ss and -40 C the PMOS threshold is much larger than the NMOS's, so the inverter's switching
point sat well below VDD/2. `a` was high only while the sine was near its bottom, for too short a
time for the weak PMOS to pull it up. Each PMOS in the buffer chain shortened the pulse again, and
the evaluate phase of stage 1 (ck1 high) grew too short. Sizing at ss_hot hid this: the heat
lowers the thresholds there.

**Fix.** Each input inverter is now self-biased. A 5 x 5 um MIM capacitor (50 fF) couples the tank
to the gate, and a 125 kohm xhigh-poly resistor from output to gate holds the gate at the
inverter's own threshold at every corner. The gate sees ±0.45 V of the tank's ±0.5 V. At ss_cold,
3.2 GHz, `a` is high 46 % and `ck1` 47 % of the period. The VCON dummy is changed the same way. A
1 fF wire load a side stands for the capacitor's lower plate. Stage 1's clock buffer goes from
5/2.5 to 4/2 um, which pays for the self-biased inverters' current. `fll_div32` then gives 4.75
GHz at ss_cold, and still divides 3.6 GHz there at 350 mV a side. At the limits file's five
corners it gives 5.5-6 GHz, where the first cut gave 5.25-6, and its minimum swing is 150 mV where
it was 250-350. Power is 0.79 / 0.71 / 0.88 / 0.73 / 0.69 mW at tt / ss_hot / ff_cold / sf_hot /
fs_cold, 1-2 % under the first cut at each. The load on each tank side is 6.3-6.8 fF, 0.7-1.1 fF
over the first cut (5.8 fF at tt); about 1 fF of that is the plates' wire load. At ff_cold CKDIV
reads 99.977 MHz (100 at the other four corners). The bench times the two periods right after
start-up, while the self-bias settles, and the periods after that are exactly 32 input periods.
The attempts below give the commands; docs/corners-extra.md gives the figures for each corner.

**Attempt 1** (self-biased converter, 4 x 4 um coupling capacitor, 3/1.5 um input inverters, the
5/2.5 um clock buffer kept). `signoff sim signoff/pll.toml fll_div32 --corner C --out
build/sim/div5/sb1-fll_div32-C`, and for ss_cold the same command with the run folder's copy of
the configuration (docs/corners-extra.md). ss_cold passed: fmax 4.5 GHz, minimum swing 400 mV,
0.673 mW, 4.68 fF. At the five corners fmax was 5.5-6 GHz and the minimum swing 150-200 mV, both
better than before. It fell short on power: 0.816 mW against 0.804 at tt, and 0.911 against 0.890
at ff_cold (+0.5 to +2.3 % at the five). The self-biased inverter draws its crowbar current around
its threshold for longer than the DC-coupled one did.

**Attempt 2** (as attempt 1 with 2/1 um input inverters, to save their current). Same commands,
folder prefix `sb2`. ss_cold divided up to 3.8 GHz, but not 3.6 GHz at 0.4 V a side, so the bench
stopped with no minimum swing. The load per tank side fell to 3.4-3.8 fF, about 2 fF under
today's, which retunes the oscillator more than this change should. Power was 0.789 mW at tt and
0.880 at ff_cold. It fell short because the smaller inverter's gain was too low at ss_cold for the
0.4 V swing. Scans on the transient alone (not the bench) found the same thing at 3:1 ratios with
1 um NMOS: at ss_cold, 3.6 GHz and 0.4 V, `ck1` stayed high and nothing divided.

**Attempt 3** (landed: the fix above). This is attempt 1 with a 5 x 5 um coupling capacitor, a 4/2
um clock buffer and the plate's wire loads. Same commands, folder prefix `fin`; the figures are in
docs/corners-extra.md.
