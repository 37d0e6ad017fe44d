# Extra corners: each block's shortest bench at slow-cold, fast-hot-low and passives-against-transistors

Before the corners count as closed, each block's shortest bench ran once, outside CI, at four
corners beyond the configuration's five, against its own tt figures and the rows' limits.

| corner | process | VDD | temperature | poly R, MIM C |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | nominal |
| ff_hot_lv | ff | 1.71 V | 105 C | nominal |
| ss_rclow | ss | 1.71 V | 105 C | low, low |
| ff_rchigh | ff | 1.89 V | -40 C | high, high |

The last two are ss_hot and ff_cold with the passives turned against the transistors. The
corners come from a scratch configuration outside the repository (not committed): it includes
`signoff/pll.toml` and adds the four `[[corner]]` tables above, nothing else; signoff accepted
it (`signoff validate`). Each figure below comes from one run, from the project's root:

    signoff sim SCRATCH.toml BENCH --corner CORNER --out build/sim/lockdet/BENCH-CORNER

with BENCH one of vco, sspd, sscp, fll, fll_div32, bias, outbuf, lockdet (and outtank at ss_cold) and CORNER one of tt
and the four above (the tt column is the same command at tt, run the same day). The doubler ran
later, at duty 0.45 and 0.55 (below). Runs of 2026-12-20, schematics, no mismatch; the vco figures are of 2026-12-22, on
the oscillator with AC-coupled NMOS gates, and the outbuf and outtank figures of 2026-12-22, on
the buffer with the low-Vt converter.

## Verdict

| bench | rows on it | ss_cold | ff_hot_lv | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|
| vco | tuning_low, tuning_high, band_overlap | met; every band starts from rest (below) | met | met | met |
| outbuf | gate_pulse | met | met | met | met |
| outtank | gate_pulse_tank | met (below) | not run | not run | not run |
| doubler | adjacent_period (duty 0.45 and 0.55) | met (below) | met | met | met |
| fll | indz_covers_dead_zone | met | met | met | met |
| lockdet | phok_window, phok_reject, phok_timing_early, phok_timing_late | met | met | met | met |
| fll_div32 | none (the divider's 3.6 GHz target is its block's) | passes since the fix below (failed: fmax 3.2 GHz) | passes | passes | passes |
| sspd, sscp, bias | none (their figures feed the loop) | see tables | see tables | see tables | see tables |

One bench failed: **div32 did not divide above 3.2 GHz at ss_cold**. It is fixed, and divides up to
4.75 GHz now (below). One figure leaves its architecture range: the pump's K_d at G = 01 reaches
5.03 uA/rad at ss_cold and 5.78 at ff_rchigh against the drawn cell's 2.8-4.8 uA/rad (that row is
on the drawn cell's kd bench, not on the sscp bench; the sscp bench reads 4.35 at tt).

## Failures and findings

**The oscillator, the divider and the gate at ss_cold, on the tank.** From rest (vcostart
bench, `signoff sim SCRATCH.toml vcostart --corner ss_cold`) every band starts at ss_cold, the
least differential peak 0.544 V (band 15 at VCTRL 0.4 V), band 0 0.973 V. On the oscillator's own
tank with its whole load (the bias block, the detector, div32, the output buffer into 200 fF,
60 fF routes; scratch runs of 300 ns from rest), div32 divides by 32 in bands 15 and 8 at
VCTRL 0.4 V and 7, 4 and 2 at 0.9 V (0.53-0.88 V differential peak). The output buffer on the
tank (outtank bench, `signoff sim SCRATCH.toml outtank --corner ss_cold`; bands 6 and 7, which
hold 3.2 GHz there at 0.65 and 0.64 V) gives a narrowest pulse of 45.25 % of a period; before its
repair it gave no pulse at all (docs/failures/outbuf-gate-real-tank-ss-cold.md). With high poly
and MIM at the same devices, supply and temperature, div32 counts no edge in band 15 (0.35 V) and
about half in band 8 (0.48 V); the bands that hold 3.2 GHz there divide by 32 (pending
div32-tank-cold-high-passives).

**div32 at ss_cold (fll_div32 bench).** The first cut gave `div32 divides 3E+09 by 32` and
`3.2E+09`, then `div32 fails at 3.4E+09`. It also failed at 3.6 GHz with 0.4 V a side. So
div32_fmax_ghz was 3.2, against 5.75 at tt and 5.25-6 at the other three extra corners, and the
bench stopped there (the minimum-swing sweep needs 3.6 GHz).

The cause was found on a transient of the cell at this corner. The DC-coupled input inverter
switched far below the tank's common mode, since the PMOS threshold is high at ss and -40 C. At
3.2 GHz the converter's output was high for 34 % of the period and stage 1's clock for 26 %; at
3.4 GHz that clock reached only 0.8 V. The fix is a self-biased, AC-coupled input inverter a
side (docs/failures/div32-ss-cold.md). With it, div32_fmax_ghz is 4.75 at ss_cold and 5.5-6 at
the other extra corners. At ss_cold the divider still divides 3.6 GHz at 350 mV a side.

The oscillator reaches 3.56 GHz in band 0 at ss_cold (vco bench, f_high_ghz). Its swing in the
K_vco band is 0.86 V differential peak (swing_v), about 0.43 V a side, against 0.92 V at tt, and
the divider divides the tank itself by 32 in every band run there (above).

The fll_div32 figures below come from runs of 2026-12-21 on the fixed cell, from the project's
root: `signoff sim SCRATCH.toml fll_div32 --corner CORNER --out build/sim/div5/fin-fll_div32-CORNER`.
The tt column is `signoff sim signoff/pll.toml fll_div32 --corner tt`, from the same day.

**K_d at the passive corners (sscp bench).** kd_ua_per_rad_g1 4.35 at tt, 5.03 at ss_cold,
3.92 at ff_hot_lv, 2.89 at ss_rclow, 5.78 at ff_rchigh: +33 % with the MIM high and -33 % with
it low (the pulse width is poly R times MIM, the gain 1/R of the same poly, so gm*tau keeps the
MIM's spread), and +16 % at ss_cold with nominal passives; more than the drawn cell's
detector_gain row allows (2.8-4.8). For the lead and the model: the bandwidth centring assumes the MIM's spread is
covered.

**The pump's balance point (lockdet bench).** balance_mv moves with the corner and with VCTRL
(docs/failures/lockdet-balance-follows-vctrl.md); the lockdet's window holds it at VCTRL
0.9 V at every corner run here.

## Figures

### lockdet (phase-lock flag; rows phok_window >= 0.1 rad, phok_reject <= 0.3 rad, PHOK's change 2-6 ns after REF)

| figure | tt | ss_hot | ff_cold | sf_hot | fs_cold | ss_cold | ff_hot_lv | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|---|---|---|---|
| balance_mv | 64.89 | 89.71 | 36.09 | 126.9 | 38.22 | 63.98 | 105.1 | 83.74 | 51.04 |
| thr_lo_mv | -68.32 | -66.91 | -68.15 | -61.89 | -65.58 | -63.3 | -63.48 | -65.49 | -70.97 |
| thr_hi_mv | 254.8 | 244.7 | 257.7 | 242.6 | 252.8 | 242.4 | 243.7 | 244.3 | 261.2 |
| thr_lo_rad | -0.148 | -0.174 | -0.1158 | -0.2098 | -0.1153 | -0.1414 | -0.1873 | -0.1658 | -0.1356 |
| thr_hi_rad | 0.211 | 0.1722 | 0.2462 | 0.1285 | 0.2384 | 0.1983 | 0.154 | 0.1784 | 0.2335 |
| win_inner_rad | 0.148 | 0.1722 | 0.1158 | 0.1285 | 0.1153 | 0.1414 | 0.154 | 0.1658 | 0.1356 |
| win_outer_rad | 0.211 | 0.174 | 0.2462 | 0.2098 | 0.2384 | 0.1983 | 0.1873 | 0.1784 | 0.2335 |
| phok_delay_min_ns | 2.99 | 3.216 | 2.844 | 3.042 | 3.05 | 3.247 | 2.948 | 3.215 | 2.842 |
| phok_delay_max_ns | 4.767 | 5.019 | 4.591 | 4.84 | 4.814 | 5.071 | 4.719 | 5.017 | 4.593 |
| power_mw | 0.07468 | 0.06586 | 0.08991 | 0.07042 | 0.06202 | 0.06241 | 0.07284 | 0.07564 | 0.07803 |
| cin_sp_ff | 2.118 | 2.214 | 2.029 | 2.041 | 2.304 | 2.245 | 2.085 | 2.139 | 2.131 |
| cin_sn_ff | 2.118 | 2.216 | 2.029 | 2.042 | 2.305 | 2.246 | 2.087 | 2.139 | 2.132 |

All four rows hold at all nine corners (the configuration's five and the four above, the same
command with their names). The window's edges sit within 7 mV of their taps (-5 and +19
units of VDD/136); the pump's balance point moves from +36 mV (ff_cold) to +127 mV (sf_hot),
and the nearest edge keeps 0.115 rad from it (fs_cold). PHOK changes 2.84-5.07 ns after REF's
rise; power 0.054-0.090 mW against the 0.1 mW budget; 2.0-2.3 fF on each of SP and SN, equal
within 0.01 fF. The rows hold VCTRL at 0.9 V (docs/failures/lockdet-balance-follows-vctrl.md).
The planted fault of that cut, applied to a copy of the tree, failed phok_window at tt
(0.073 rad). These figures are the first window's: the pump's cascoded steering and lockdet's
re-centred window (docs/failures/sscp-balance-follows-vctrl.md) were run at the five corners of
the limits file only, not at these four.

### vco (rows: tuning_low = f_low_ghz <= 3.12, tuning_high = f_high_ghz >= 3.28, band_overlap >= 30 %)

| figure | tt | ss_cold | ff_hot_lv | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|
| f_low_ghz | 2.879 | 2.884 | 2.876 | 3.039 | 2.734 |
| f_high_ghz | 3.552 | 3.559 | 3.548 | 3.716 | 3.4 |
| overlap_pct | 77.5 | 77.8 | 78.9 | 101.5 | 55.2 |
| f_lock_ghz | 3.188 | 3.194 | 3.186 | 3.205 | 3.207 |
| kvco_mhz_v | 74.6 | 88.5 | 77.2 | 77.9 | 71.5 |
| kvco_band | 7 | 7 | 7 | 11 | 3 |
| swing_v | 0.921 | 0.857 | 0.831 | 0.787 | 1.023 |
| power_mw | 6.22 | 5.33 | 5.97 | 5.61 | 6.63 |

ss_rclow leaves 3.2 GHz 0.08 GHz above the range's floor (f_low 3.04 GHz against 3.12), ff_rchigh
0.12 GHz below its top (f_high 3.40 against 3.28): both met, the tightest of the five corners run here.

### fll_div32 (no row; the divider's target: divides by 32 up to 3.6 GHz)

| figure | tt | ss_cold | ff_hot_lv | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|
| div32_fmax_ghz | 6 | 4.75 | 6 | 5.5 | 6 |
| div32_min_swing_mv | 150 | 350 | 150 | 150 | 150 |
| div32_power_mw | 0.7915 | 0.6591 | 0.775 | 0.7099 | 0.8795 |
| div32_cin_ff | 6.744 | 5.929 | 7.04 | 6.302 | 7.186 |
| div32_ckdiv_mhz | 100 | 100 | 100 | 100 | 99.98 |

Here 6 GHz is the top of the sweep. The first cut, in the same order, gave fmax 5.75 / 3.2 / 6 /
5.25 / 6 GHz, minimum swing 250 / not reached / 150 / 250 / 250 mV, power 0.8045 / 0.6153 /
0.782 / 0.7236 / 0.8899 mW, and 5.811 / 4.867 / 6.111 / 5.587 / 6.043 fF on each tank side. About
1 fF of the fixed cell's load is the wire load it gives its coupling capacitors' lower plates. At
ff_rchigh (and at ff_cold, 99.977 MHz), CKDIV's frequency comes from the bench's two periods
right after start-up, while the self-bias is still settling. A run of the cell at ff_cold with
the bench's simulator settings showed this: the gate's mean moved from 0.869 V to 0.883 V within
about 10 ns. Over that time the periods read 32.015 and 32.00003 input periods, and exactly 32
from the fourth CKDIV period on.

### sspd (no row)

| figure | tt | ss_cold | ff_hot_lv | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|
| sample_delay_ps | 151.7 | 175.7 | 144.3 | 193.3 | 120.8 |
| kpd_v_per_rad | 1.395 | 1.183 | 1.434 | 1.263 | 1.387 |
| tank_dc_ff | 0.395 | 0.291 | 0.4373 | 0.501 | 0.3726 |
| tank_load_ff | 44.04 | 20.81 | 42.54 | 32.35 | 49.18 |
| tank_rp_kohm | 3.931 | 3.429 | 3.556 | 2.9 | 7.505 |
| pulse_ns | 1.091 | 1.361 | 1.037 | 0.9068 | 1.322 |
| pulse_end_ns | 1.637 | 2.038 | 1.559 | 1.549 | 1.813 |
| pulse_margin_ns | 0.8633 | 0.4618 | 0.9415 | 0.9508 | 0.6869 |
| power_mw | 0.1306 | 0.1094 | 0.1347 | 0.1218 | 0.143 |

tank_dc_ff stays under the 1 fF spur budget; PULSE still ends 0.46 ns before REF falls at
ss_cold (the bench's REF is high 2.5 ns).

### sscp (no row)

| figure | tt | ss_cold | ff_hot_lv | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|
| kd_ua_per_rad_g0 | 3.313 | 3.84 | 2.986 | 2.211 | 4.387 |
| kd_ua_per_rad_g1 | 4.351 | 5.03 | 3.916 | 2.894 | 5.783 |
| kd_ua_per_rad_g2 | 5.352 | 6.176 | 4.818 | 3.55 | 7.12 |
| kd_ua_per_rad_g3 | 6.367 | 7.336 | 5.72 | 4.217 | 8.498 |
| kd_ua_per_rad_g1_0v4 | 4.162 | 4.977 | 3.754 | 2.785 | 5.479 |
| kd_ua_per_rad_g1_1v4 | 4.036 | 4.492 | 3.422 | 2.547 | 5.461 |
| pump_ripple_mv | 0.2384 | 0.2427 | 0.3227 | 0.2413 | 0.2426 |
| leak_na | 0.001137 | 0.001592 | 0.729 | 0.01205 | 0.001137 |
| lpf_leak_na | 0.002728 | 0.002728 | 0.1878 | 0.1876 | 0.002728 |
| preset_us | 0.1347 | 1.019 | 0.2095 | 0.297 | 0.06578 |
| power_mw | 0.09996 | 0.07725 | 0.1094 | 0.08794 | 0.1135 |

Leakage into VCTRL stays under 1 nA (0.73 nA at ff_hot_lv, the most); the preset settles in
1.02 us at ss_cold, inside the band search's ~2 us.

### fll (row indz_covers_dead_zone = indz_silent_low_cycles <= 0)

| figure | tt | ss_cold | ff_hot_lv | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|
| indz_silent_low_cycles | 0 | 0 | 0 | 0 | 0 |
| t_dz_ps | 563.2 | 760.6 | 561.1 | 740.9 | 440.9 |
| indz_ps | 710 | 890 | 670 | 930 | 530 |
| indz_margin_ps | 156.8 | 139.4 | 118.5 | 199.1 | 99.08 |
| i_dz_ua | 400.5 | 363 | 414.1 | 401.1 | 405.6 |
| leak_max_na | 0.004514 | 0.002181 | 0.1405 | 0.03529 | 0.004296 |
| pfd_dzcp_power_mw | 0.06605 | 0.0566 | 0.0648 | 0.06035 | 0.07252 |

### bias (no row)

| figure | tt | ss_cold | ff_hot_lv | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|
| ib_vco_ua | 99.8 | 74.92 | 122.3 | 149.9 | 69.48 |
| ib_cp_ua | 19.96 | 14.98 | 24.46 | 29.98 | 13.9 |
| ib_cp_dev_pct | 0.3605 | 0.476 | 0.88 | 1.108 | 0.4926 |
| vhalf_v | 0.9017 | 0.8538 | 0.8589 | 0.8555 | 0.948 |
| vpre1_v | 0.7538 | 0.7137 | 0.7179 | 0.7153 | 0.7928 |
| vpre2_v | 1.049 | 0.9933 | 0.9979 | 0.9946 | 1.102 |
| startup_us | 0.7273 | 1.174 | 0.6961 | 0.6281 | 0.8043 |
| xbuf_delay_ps | 645.3 | 864.7 | 710 | 787 | 516 |
| xbuf_duty_pct | 50.12 | 50.25 | 49.26 | 49.67 | 50.41 |
| off_ua | 0.0378 | 0.007891 | 0.6581 | 0.05754 | 0.03267 |
| power_mw | 0.4867 | 0.3508 | 0.5573 | 0.675 | 0.3674 |

The bias currents follow the poly (ib_vco 69-150 uA against 100 at tt, -30 %/+50 %): the
blocks that take them were sized on ratios of the same poly.

### outbuf (row gate_pulse = min_pulse_pct >= 40 %)

| figure | tt | ss_cold | ff_hot_lv | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|
| min_pulse_pct | 48.02 | 43.73 | 48.49 | 47.41 | 49.16 |
| duty_err_ps | -4.803 | -16.10 | -3.559 | -3.708 | 0.882 |
| power_mw | 11.13 | 9.083 | 10.54 | 9.449 | 12.51 |

ss_cold leaves 3.7 % of margin on gate_pulse, the least of the five corners run here.

### doubler (rows adjacent_period and adjacent_period_bias_block = dt_ps within +-10 ps)

Run on 2026-12-23 at duty 0.45 and 0.55, the bench with the bias block and the integrator of
commit 65c3e1c (`--at duty=D --samples 0`), no mismatch:

| corner | dt_ps at 0.45 | dt_ps at 0.55 |
|---|---|---|
| ss_cold | 0.69 | 2.41 |
| ff_hot_lv | -3.27 | 0.95 |
| ss_rclow | -2.36 | 2.82 |
| ff_rchigh | -1.06 | 0.9 |

All met; duty 0.5 was not run there.
