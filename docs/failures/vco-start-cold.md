# Oscillator: no start from rest at slow devices, 1.71 V and -40 C

**Seen.** vcostart bench: each band from its operating point, IB_VCO from the bias block, an
11 aC kick across the tank, 120 fF a side, the differential peak over 195-200 ns at VCTRL 0.4 V
(session of 2026-12-22). At ss, 1.71 V, -40 C, nominal passives (a scratch configuration with
that corner): bands 0-4 started (1.089-0.768 V), band 5 read 1.3 mV, bands 6-15 under 2 uV. At
ss_hot run at -40 C (high poly and MIM): bands 0 and 1 started (0.87, 0.82 V), band 2 read
0.3 mV, the rest nothing. The band search starts at band 8 and counts no CKDIV edge there.

**Cause.** At the operating point the tail sat at 19 mV (146 mV at tt) with the tank's common
mode at 0.73 V: the PMOS pair's |Vt| of 0.90 V and the NMOS pair's Vt of 0.66 V, stacked
between the supply and the tail, take 1.56 V of 1.71 V. The tail mirror was deep in triode, the
core drew 0.69 mA instead of about 3 mA, and gm_n + gm_p was 12.9 mS (29 mS at tt) against the
tank's loss with the bank's capacitance switched in.

**Tried** (scratch runs of the bench's deck, one band a run, ss, 1.71 V, -40 C). The PMOS pair in low-Vt devices (pfet_01v8_lvt, L = 0.35 um): W = 48 um keeps the
tank's common mode at tt (0.873 V at the operating point) and starts band 15 at -40 C within
20 ns, but its W/L of 137 against 853 cannot carry the current at the swing's peaks: band 8
settled at 0.37 V there. W = 96 and 128 um give 0.66-0.69 V on band 8 at -40 C but raise the
common mode at tt by 0.15-0.22 V and cut the swing at tt from 1.04 to 0.86-0.88 V (the low-Vt
pair enters triode at a smaller swing). A low-Vt pair of 32-48 um beside the standard one: band 15
at -40 C reads 0.33-0.46 V, the common mode at tt +0.06-0.09 V.

**Fix.** The NMOS gates are AC-coupled from the other side of the tank (1.6 pF MIM) and fed
from VBN, a new tap of the varactors' ladder at 0.91 V (20 kOhm a gate), so the stack holds
Vsg_p + Vds_tail only. The vcostart bench (`signoff sim signoff/pll.toml vcostart --corner C`,
and a scratch configuration with an ss_cold corner at nominal passives; least peak over the 16
bands, VCTRL 0.4 V): 0.544 V at ss_cold (0 before: bands 5-15 died), 0.342 V at ss_hot run at
-40 C (0 before: bands 2-15 died), 0.710 V tt, 0.410 V ss_hot, 0.910 V ff_cold, 0.719 V sf_hot,
0.628 V fs_cold. At tt, band 6, 0.9 V: the common mode in oscillation 0.980 V (0.977 before),
the tail 0.355 V (0.355), the swing 1.017 V (1.044), the frequency 3.2236 GHz (3.2212). The vco
bench at the five corners moves f_low and f_high by at most 15 MHz, overlap by at most 1.7
points, K_vco by +0.9 to +1.2 MHz/V and the swing by -0.2 to -2.3 %, on the same K_vco bands; the
jitter budget at tt reads 0.4774 ps (0.4776 before). The budget's .noise runs hold the NMOS gates
at the cycle's values through 1 kH chokes (DC only), as they hold the tank.
