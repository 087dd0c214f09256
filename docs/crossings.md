# viobiasdac at the crossings of its ranges

We run each block's short benches once at the crossings that the specification's ranges allow,
outside CI: `make crossings` (configuration crossings/crossings.toml; `signoff run` on it, then the
margins bench on the schematic core at each crossing). The rows carry the specification's limits
for the rows that hold at every corner (wake-up, gm tracking, power-down current, range ratio,
start-up, loop gain; compliance at the two slow, cold crossings), the project's wake-up rows and
its gates_parked row.

Every table below is the two-channel circuit's. The first section is the pd bench alone on the
circuit of commit 7f25a27, which parks ISU and the legs' cascode gates in power-down; the second
is `make crossings` on the circuit of version 3's start-up (commit 81edb16), before those parks;
crosstalk over every event and the masters' margins against their first bias follow, from earlier
two-channel commits.
crossings/crossings.toml has simulated steer and pdpark extracted since they were drawn; every
table after the first is from before, with both as schematics.

## Gate lines in power-down (commit 7f25a27)

Runs: `signoff sim crossings/crossings.toml pd -j 2` (the six crossings) and `signoff sim
signoff/viobiasdac.toml pd --corner tt,ss_cold,ff_hot --at vdd=1.08,1.32 --at temp=-40,105 -j 2`
(each corner's process and passives at both supplies and both temperature ends), on the circuit of
commit 7f25a27; dac_core, steer and pdpark extracted. Both channels asleep, outputs at 0.7 V,
codes 0 and 31 in both ranges; the operating point. gates_parked counts the IP's 108 gate nets
more than 2% of VDD from a rail (limit 0); pd_current is the supply pin's, the two input patterns.

| case | gates_parked | farthest gate from its rail (x VDD) | pd_current (nA) |
|---|---|---|---|
| ss_cold_hiv | 0 | 0.0040 (the start-up's wz) | 0.5, 0.5 |
| ff_hot_lowv | 0 | 0.0017 (the seed's sn) | 54.9, 51.8 |
| ss_bcs_cold | 0 | 0.0022 (wz) | 0.2, 0.2 |
| ff_wcs_hot | 0 | 0.0016 (sn) | 66.4, 61.8 |
| sf | 0 | 0.0017 (sn) | 2.1, 2.2 |
| fs | 0 | 0.0000 (wz) | 2.3, 2.1 |
| tt, 1.08 V, -40 C | 0 | 0.0009 (wz) | 0.6, 0.6 |
| tt, 1.32 V, -40 C | 0 | 0.0013 (wz) | 1.6, 1.5 |
| tt, 1.08 V, 105 C | 0 | 0.0005 (wz) | 12.8, 12.7 |
| tt, 1.32 V, 105 C | 0 | 0.0004 (wz) | 16.2, 15.9 |
| ss, wcs, 1.08 V, -40 C | 0 | 0.0022 (wz) | 0.2, 0.2 |
| ss, wcs, 1.32 V, -40 C | 0 | 0.0040 (wz) | 0.5, 0.5 |
| ss, wcs, 1.08 V, 105 C | 0 | 0.0012 (wz) | 3.6, 4.0 |
| ss, wcs, 1.32 V, 105 C | 0 | 0.0012 (wz) | 4.8, 5.2 |
| ff, bcs, 1.08 V, -40 C | 0 | 0.0008 (sn) | 1.7, 1.7 |
| ff, bcs, 1.32 V, -40 C | 0 | 0.0008 (sn) | 4.6, 4.4 |
| ff, bcs, 1.08 V, 105 C | 0 | 0.0017 (sn) | 54.9, 51.8 |
| ff, bcs, 1.32 V, 105 C | 0 | 0.0016 (sn) | 66.5, 61.8 |

## The circuit of commit 81edb16 at the crossings

Run: `make crossings`, its two steps typed by hand with `-j 2` (`signoff run
crossings/crossings.toml -j 2`, then the margins bench on the schematic core at each crossing),
on commit 0442f08, whose circuit is 81edb16's, 2026-12-26, beside `make characterise` on six
cores; verdict SIGNOFF FAIL, 12 of 13 rows met, cascode_lead missed; 2310 s for the spec check.
dac_core is the extracted layout (parasitics "c"); the other blocks are schematics with the
floorplan's wire-load estimates (signoff's table says "met on the schematic" whenever any block is
a schematic). The margins bench is schematic throughout, since it probes devices inside dac_core.

| crossing | process | supply | temp | R, C |
|---|---|---|---|---|
| ss_cold_hiv | ss | 1.32 V | -40 C | wcs |
| ff_hot_lowv | ff | 1.08 V | 105 C | bcs |
| ss_bcs_cold | ss | 1.08 V | -40 C | bcs |
| ff_wcs_hot | ff | 1.32 V | 105 C | wcs |
| sf | sf | 1.2 V | 27 C | typical |
| fs | fs | 1.2 V | 27 C | typical |

| row | limit | worst | where | state |
|---|---|---|---|---|
| wakeup (both channels woken together) | <= 3 us | 0.592 us (least 0.362) | ff_hot_lowv, high range | met |
| wakeup_overshoot | <= 1.2 x final | 1.010 | ss_cold_hiv, low range | met |
| cascode_lead | >= 0 us | -0.0036 us (greatest +0.021) | ff_hot_lowv, low range | missed, as at ff_hot (signoff/pending) |
| ref_start | <= 0.25 us | 0.166 us (least 0.091) | ff_hot_lowv, high range | met |
| xtalk | <= 3 % | 0.488 % | ss_cold_hiv, running channel low | met |
| xtalk_settle | <= 0.2 us | 0 | all | met |
| gm_tracking | 0.85-1.15 | 1.134 (least 0.919) | ff_wcs_hot | met |
| compliance (the two slow, cold crossings) | <= 2 % | 0.664 % | ss_bcs_cold | met |
| pd_current | <= 300 nA | 89.3 nA | ff_wcs_hot | met |
| range_ratio | 7.76-8.24 | 7.795 | ff_wcs_hot | met |
| startup_fast, startup_slow | 0.99-1.01 | 1.000 | all | met |
| ref_loop | <= 0.9 | 0.610 | ff_hot_lowv | met |

### Figures that a row judges (low range / high range where the bench runs both; worst channel)

| crossing | wakeup (us) | overshoot | cascode_lead (us) | ref_start (us) | gm_tracking | range_ratio | ref_loop | pd (nA) | compliance (%) | xtalk (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hiv | 0.438 / 0.439 | 1.010 / 1.010 | +0.0123 / +0.0118 | 0.108 / 0.108 | 0.977 / 0.977 | 8.009 | 0.589 | 0.5 | 0.64 | 0.49 |
| ff_hot_lowv | 0.592 / 0.592 | 1.000 / 1.000 | -0.0036 / -0.0036 | 0.166 / 0.166 | 1.066 / 1.066 | 7.807 | 0.610 | 73.5-76.7 | | 0.20 |
| ss_bcs_cold | 0.539 / 0.539 | 1.000 / 1.000 | +0.0166 / +0.0166 | 0.160 / 0.160 | 0.919 / 0.919 | 7.999 | 0.604 | 0.2 | 0.66 | 0.26 |
| ff_wcs_hot | 0.474 / 0.474 | 1.000 / 1.000 | -0.0024 / -0.0024 | 0.091 / 0.091 | 1.134 / 1.134 | 7.795 | 0.600 | 84.6-89.3 | | 0.23 |
| sf | 0.495 / 0.494 | 1.000 / 1.000 | +0.0121 / +0.0116 | 0.119 / 0.119 | 1.008 / 1.008 | 8.000 | 0.602 | 2.3-2.4 | | 0.30 |
| fs | 0.466 / 0.467 | 1.000 / 1.000 | +0.0073 / +0.0081 | 0.122 / 0.122 | 0.992 / 0.992 | 7.989 | 0.596 | 3.0-3.2 | | 0.42 |

startup_fast and startup_slow are 1.000 in both ranges at every crossing. The power-down current
is the four cases (codes 0 and 31, both ranges); its limit is the specification's at ff/105 C/1.32
V, held here at every crossing.

### Other figures of the same run

| crossing | full scale low / high (uA) | code 0 low / high (uA; in LSB) | injector peak (x I_REF; ramp, PD release) | injector at the end (x I_REF) |
|---|---|---|---|---|
| ss_cold_hiv | 10.08 / 80.8 | 0.0009 / 0.0013 (0.003; 0.001) | 1.42, 1.67 | 2e-9 |
| ff_hot_lowv | 25.67 / 200.4 | 0.663 / 0.960 (0.80; 0.15) | 0.33, 0.47 | 4e-4 |
| ss_bcs_cold | 12.84 / 102.7 | 0.0009 / 0.0014 (0.002; 0.000) | 0.82, 0.90 | 1e-9 |
| ff_wcs_hot | 19.95 / 155.5 | 0.676 / 0.945 (1.05; 0.19) | 0.87, 0.83 | 7e-4 |
| sf | 15.62 / 125.0 | 0.008 / 0.012 (0.015; 0.003) | 0.62, 0.87 | 8e-7 |
| fs | 15.45 / 123.5 | 0.025 / 0.037 (0.049; 0.009) | 0.71, 0.97 | 1e-5 |

The injector's peak is now near I_REF (version 1's fired 12-54 x I_REF): start-up C's injector
follows its sensor's measure of the loop's shortfall.

Margins bench (schematic core), low / high range: the master's stack node against bit 4's, and
V_DS - V_DSsat of the kit model in mV at full scale:

| crossing | master - bit 4 (mV) | master source | master cascode | bit-4 source | bit-4 cascode | V_X master (V) | GL/GH - V_X (V) |
|---|---|---|---|---|---|---|---|
| ss_cold_hiv | -1.7 / -3.7 | 150 / 159 | 3 / 6 | 151 / 162 | 364 / 355 | 0.277 / 0.285 | 0.102 / 0.105 |
| ff_hot_lowv | +3.3 / +5.6 | -40 / -55 | -29 / -1 | -43 / -61 | 133 / 155 | 0.212 / 0.198 | 0.143 / 0.171 |
| ss_bcs_cold | +6.9 / +6.0 | 153 / 162 | 3 / 7 | 146 / 156 | 93 / 85 | 0.289 / 0.297 | 0.105 / 0.109 |
| ff_wcs_hot | -6.6 / -4.9 | -45 / -60 | -30 / -3 | -38 / -55 | 439 / 459 | 0.187 / 0.174 | 0.134 / 0.162 |
| sf | +0.4 / -0.5 | 73 / 73 | -7 / 5 | 73 / 74 | 281 / 282 | 0.249 / 0.249 | 0.123 / 0.135 |
| fs | -1.7 / -0.5 | 45 / 37 | -16 / 4 | 47 / 38 | 261 / 271 | 0.219 / 0.211 | 0.114 / 0.133 |

- Every block's short bench stays met at every crossing but cascode_lead, which misses at the two
  fast, hot crossings as at ff_hot (-0.0024 to -0.0036 us; signoff/pending, with its attempts).
- The thinnest margins are again at the fast, hot, weak-resistor end: range_ratio 7.795 at
  ff_wcs_hot (limit 7.76; the unselected high array's leakage in the low range's full scale) and
  gm_tracking 1.134 there (limit 1.15).
- The masters' stack nodes stay within 7 mV of bit 4's at every crossing. The source devices sit
  below the kit model's V_DSsat at both fast, hot crossings (-38 to -61 mV), as in version 1: the
  architecture's headroom budget (V_DSsat + 50 mV) is not met there (design review DR-6, open in
  docs/review.md); the rows that depend on it are met here.
- Against version 1 (`make crossings` on commit 4bc22c8): the wake-up is 0.36-0.59 us (0.37-0.76
  us), the overshoot at ss_cold_hiv 1.010 (1.000), and the pd current 89.3 nA at ff_wcs_hot (43.3
  nA, one channel).
- Version 1's one failure at the crossings, the startup bench stopping on 'timestep too small' at
  ff_hot_lowv with a 100 ns step limit (docs/failures.md, entry 24), does not recur: its 20 ns
  limit stays.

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
