# viobiasdac at the crossings of its ranges

We run each block's short benches once at the crossings that the specification's ranges allow,
outside CI: `make crossings` (configuration crossings/crossings.toml; `signoff run` on it, then the
margins bench on the schematic core at each crossing). The rows carry the specification's limits
for the rows that hold at every corner (wake-up, gm tracking, power-down current, range ratio,
start-up, loop gain; compliance at the two slow, cold crossings) and the project's wake-up rows.

The two-channel circuit's own records come first below (crosstalk, and the margins of the
masters' new cascode bias); the tables after them are version 1's (`make crossings` on commit
4bc22c8), not yet rerun on two channels.

## Start-up and wake-up (version 3's start-up)

Run: `signoff sim crossings/crossings.toml wakeup startup` on the circuit of commit e4730ac (start-up C
with the always-on seed, half-area MP1, MP2 and legs), 2026-12-26: the wakeup bench (both
channels woken together, each range) and the startup bench (10 ns and 100 us ramps) at the six
crossings; dac_core extracted, the other blocks schematic. Not a sign-off.

| row | limit | worst | where | state |
|---|---|---|---|---|
| wakeup | <= 3 us | 0.533 us (least 0.340) | ff_hot_lowv, low range | met |
| wakeup_overshoot | <= 1.2 x final | 1.023 | ss_cold_hiv, high range | met |
| cascode_lead | >= 0 us | -0.0027 us (greatest +0.019) | ff_hot_lowv, high range | missed, as at ff_hot (signoff/pending) |
| ref_start | <= 0.25 us | 0.160 us (least 0.089) | ss_bcs_cold, high range | met |
| startup_fast, startup_slow | 0.99-1.01 | 1.000 | all | met |

The start deck (pulses, landing, fall-back) does not run at the crossings: its rows are sampled
at ss_cold and ff_hot in CI.

## Crosstalk (two channels)

Run: `make xtalk JOBS="-j 2"` on commit b5110ff (the circuit of the masters' diode cascode bias
and the cascoded legs), 2026-12-25: the xtalk bench at tt, ss_cold and ff_hot and at the six
crossings, the running channel in each range (range_hi) and the other waking in each range
(agg_hi), both roles in every run; dac_core extracted, the other blocks schematic. Each run's
events: the other channel wakes, toggles its range twice, steps its code 31-0-31 and sleeps.
Figures are the worst over the events and both roles; the leg drains are the mirrors' drains
(behind the cascodes), the other IM is the other channel's leg output.

| point | running low: peak (%) | running high: peak (%) | back within 1% (us) | VBP (mV) | running leg's drain (mV) | other leg's drain (mV) | other IM (V) |
|---|---|---|---|---|---|---|---|
| tt | 0.65 | 0.13 | 0 | 0.91 | 3.4 | 74 | 0.60 |
| ss_cold | 0.38 | 0.29 | 0 | 1.26 | 3.6 | 98 | 0.72 |
| ff_hot | 0.35 | 0.05 | 0 | 0.74 | 3.3 | 58 | 0.48 |
| ss_cold_hiv | 0.86 | 0.27 | 0 | 1.12 | 2.7 | 89 | 0.74 |
| ff_hot_lowv | 0.36 | 0.07 | 0 | 1.71 | 6.0 | 100 | 0.49 |
| ss_bcs_cold | 0.37 | 0.30 | 0 | 1.48 | 5.3 | 117 | 0.75 |
| ff_wcs_hot | 0.46 | 0.07 | 0 | 0.54 | 2.1 | 44 | 0.42 |
| sf | 0.48 | 0.17 | 0 | 1.04 | 3.3 | 85 | 0.65 |
| fs | 0.65 | 0.10 | 0 | 0.75 | 3.3 | 60 | 0.54 |

- Every point meets the xtalk row (3%) and its 1% stretch; the peaks are the range events, a
  nanosecond-wide spike; the running channel never leaves 1% for longer than a time step.
- The node that moves is the other channel's IM (0.4-0.75 V when it lands on a parked master);
  the cascodes hold its mirror's drain to 44-117 mV and VBP to 0.5-1.7 mV. Before the cascodes
  (one uncascoded leg per channel, R_C bias, tt, running channel low) the same bench gave 5.6%
  with VBP moving 6.4 mV (docs/failures.md, entry 31).
- Whether the other channel wakes in the low or the high range changes no figure by more than
  0.01 point.

## Margins of the two-channel masters

Run: the margins bench on the schematic core, commit cc953ff (`signoff sim
signoff/viobiasdac.toml margins --schematic` at tt, ss_cold and ff_hot, `signoff sim
crossings/crossings.toml margins --schematic` at the crossings); channel A in the low range, B in
the high. The budget: the master's stack node within 10 mV of bit 4's everywhere, the source
devices' V_DS - V_DSsat >= 50 mV at ss_cold. In brackets, the same bench with the first bias
(VC = G + IM R_C, commit 5e19d41).

| point | master - bit 4 stack node, low (mV) | high (mV) |
|---|---|---|
| tt | -0.6 (-4.0) | -0.6 (-1.8) |
| ss_cold | +4.5 (+3.6) | +3.6 (+4.4) |
| ff_hot | -3.1 (-112.5) | -1.4 (-92.1) |
| ss_cold_hiv | -1.8 (-1.7) | -3.8 (-1.9) |
| ff_hot_lowv | +3.3 (-84.9) | +5.6 (-67.3) |
| ss_bcs_cold | +6.8 (+5.4) | +5.9 (+6.4) |
| ff_wcs_hot | -6.8 (-98.9) | -5.1 (-80.9) |
| sf | +0.4 (-1.9) | -0.6 (-0.8) |
| fs | -1.7 (-7.8) | -0.6 (-3.8) |

- Source margins at ss_cold: cells 143.6 / 153.6 mV, masters 148.1 / 157.2 mV (12.5 / 30.4 mV
  with R_C). The diode's drop VC - G: low 0.311 / 0.216 / 0.123 V, high 0.295 / 0.195 / 0.097 V
  at ss_cold / tt / ff_hot.
- range_ratio (dc bench, extracted core): 7.793 at ff_wcs_hot and 7.806 at ff_hot_lowv.

## Version 1 at the crossings

Run: `make crossings` on commit 4bc22c8, 2026-12-25; verdict SIGNOFF PASS, 11 of 11 rows met,
6 min 17 s for the spec check on 8 cores. dac_core is the extracted layout (parasitics "c"); the
other blocks are schematics (signoff's table says "met on the schematic" whenever any block is a
schematic). The margins bench is schematic throughout, since it probes devices inside dac_core.

| crossing | process | supply | temp | R, C |
|---|---|---|---|---|
| ss_cold_hiv | ss | 1.32 V | -40 C | wcs |
| ff_hot_lowv | ff | 1.08 V | 105 C | bcs |
| ss_bcs_cold | ss | 1.08 V | -40 C | bcs |
| ff_wcs_hot | ff | 1.32 V | 105 C | wcs |
| sf | sf | 1.2 V | 27 C | typical |
| fs | fs | 1.2 V | 27 C | typical |

### Figures that a row judges (low range / high range where the bench runs both)

| crossing | wakeup t_settle_us (<= 3) | overshoot (<= 1.2) | vc_lead_us (>= 0) | t_ref_us (<= 0.25) | gmr_rel (0.85-1.15) | range_ratio (7.76-8.24) | ratio_fast, ratio_slow (0.99-1.01) | lg_peak (<= 0.9) | ipd_na (<= 300) | compliance err_pct (<= 2) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hiv | 0.372 / 0.372 | 1.000 / 1.000 | 0.147 / 0.016 | 0.003 / 0.003 | 0.985 / 0.985 | 8.003 | 1.000 | 0.586 | 0.38-0.40 | 1.00 |
| ff_hot_lowv | 0.724 / 0.708 | 1.000 / 1.000 | 0.067 / 0.037 | 0.123 / 0.124 | 1.065 / 1.052 | 7.800 | 1.000 | 0.614 | 33.5-35.6 | |
| ss_bcs_cold | 0.755 / 0.758 | 1.000 / 1.000 | 0.090 / 0.064 | 0.026 / 0.025 | 0.922 / 0.919 | 7.955 | 1.000 | 0.603 | 0.16 | 1.12 |
| ff_wcs_hot | 0.458 / 0.438 | 1.000 / 1.000 | 0.090 / 0.041 | 0.010 / 0.010 | 1.127 / 1.110 | 7.766 | 1.000 | 0.602 | 40.1-43.3 | |
| sf | 0.638 / 0.624 | 1.000 / 1.000 | 0.086 / 0.057 | 0.018 / 0.018 | 1.010 / 1.010 | 7.994 | 1.000 | 0.602 | 1.6-1.7 | |
| fs | 0.583 / 0.569 | 1.000 / 1.000 | 0.079 / 0.051 | 0.011 / 0.011 | 0.992 / 0.991 | 7.983 | 1.000 | 0.597 | 1.4-1.5 | |

Start-up rows: ratio_fast and ratio_slow are 1.000 in both ranges at every crossing. The power-down
current is the four cases (codes 0 and 31, both ranges); its limit is the specification's at
ff/105 C/1.32 V, held here at every crossing.

### Other figures of the same run

| crossing | full scale low / high (uA) | code 0 low / high (uA; in LSB) | I_REF (uA) | injector peak (x I_REF; ramp, PD release) | injector at the end (x I_REF) |
|---|---|---|---|---|---|
| ss_cold_hiv | 10.14 / 81.13 | 0.0001 / 0.0003 | 0.650 | 54.1, 54.1 | < 1e-4 |
| ff_hot_lowv | 25.45 / 198.5 | 0.664 / 0.966 (0.81; 0.15) | 1.599 | 12.0, 12.0 | 4e-4 |
| ss_bcs_cold | 12.83 / 102.1 | 0.0001 / 0.0003 | 0.828 | 23.1, 23.9 | < 1e-4 |
| ff_wcs_hot | 19.58 / 152.1 | 0.676 / 0.954 (1.07; 0.19) | 1.211 | 25.2, 25.4 | 6e-4 |
| sf | 15.55 / 124.3 | 0.007 / 0.012 | 0.997 | 24.7, 24.2 | < 1e-4 |
| fs | 15.30 / 122.2 | 0.024 / 0.038 | 0.980 | 28.7, 28.9 | < 1e-4 |

Margins bench (schematic core), V_DS - V_DSsat of the kit model in mV at full scale, low / high range:

| crossing | master source | master cascode | bit-4 source | bit-4 cascode | V_X (V) | GL - V_X (V) |
|---|---|---|---|---|---|---|
| ss_cold_hiv | 184 / 199 | -34 / -36 | 190 / 206 | 325 / 312 | 0.312 / 0.325 | 0.067 / 0.064 |
| ff_hot_lowv | -39 / -41 | -31 / -17 | -40 / -46 | 133 / 145 | 0.211 / 0.209 | 0.142 / 0.155 |
| ss_bcs_cold | 185 / 201 | -31 / -34 | 182 / 196 | 57 / 46 | 0.320 / 0.334 | 0.073 / 0.070 |
| ff_wcs_hot | -38 / -40 | -40 / -26 | -28 / -33 | 434 / 445 | 0.192 / 0.190 | 0.126 / 0.139 |
| sf | 99 / 109 | -35 / -33 | 102 / 112 | 252 / 245 | 0.274 / 0.284 | 0.097 / 0.098 |
| fs | 67 / 70 | -39 / -31 | 72 / 72 | 237 / 239 | 0.240 / 0.243 | 0.092 / 0.099 |

### Failures, and what became of them
- The startup bench stopped at ff_hot_lowv in the high range on ngspice's 'timestep too small'
  (0.23 us into the run) with its step limit of 100 ns, so startup_fast and startup_slow had no
  figure there (first `make crossings`, commit 129f822).
  From the waveform (a hand run of that deck with 0.2 ns steps): after the 10 ns ramp the sensor
  node sits just under its inverter's threshold for 120 ns, then the injector fires, VBN is kicked
  to 0.69 V and the reference lands normally. With steps of 50-100 ns ngspice fails at that
  firing; with 20 ns it passes (ratio_fast 1.000, 2 min a run against 44 s at tt). The bench now
  limits its step to 20 ns (docs/failures.md, entry 24). Kept as a crossing; the start-up rows run
  the same deck in CI.
- Nothing else failed. The thinnest margins: range_ratio 7.766 at ff_wcs_hot (limit 7.76): at
  105 C the low range's full scale carries the unselected high array's leakage (about 0.54 uA,
  2.8% of 19.6 uA there) and the wcs resistor lowers I_REF, so the ratio falls; gm_tracking 1.127
  at ff_wcs_hot (limit 1.15). Both are met, and both come from the fast, hot, weak-resistor end.
- The source devices sit below the kit model's V_DSsat at both fast, hot crossings (-28 to -46 mV)
  and the master cascode below it everywhere (-17 to -40 mV): the architecture's headroom budget
  (V_DSsat + 50 mV) is not met there (design review DR-6, open in docs/review.md). The rows that
  depend on it (range ratio, compliance, wake-up, and the core's gain in signoff/dac_core.toml)
  are met here, but core_gain at ff_hot is not (signoff/pending).
