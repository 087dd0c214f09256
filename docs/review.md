# viobiasdac: review table

Each finding of the plan's design review (the project's design review, "Design review of the
plan"), what the circuit does about it, and the run that shows it holds, or "open" with the reason.
All figures are from the schematic (before dac_core was drawn), from the `signoff run
signoff/viobiasdac.toml` that `make test` made on the commit before the layout (the CI run), unless a
line names another run. Corners: tt (tt, 1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs passives),
ff_hot (ff, 1.32 V, 105 C, bcs passives); the wakeup and gmr rows also run each corner at -40, 27
and 105 C.

| id | finding | what was changed | run or figure that shows it | state |
|---|---|---|---|---|
| DR-1 | dnl at ss/-40 C: a 4 um² unit gives sigma(I)/I near 3% | unit source devices at W*L >= 10 um² in both arrays: low 1.12 um x 9 um (10.1 um²), high 3.18 um x 3.18 um (10.1 um²); every cell its own instance | dnl row, 30 samples, both ranges, every corner: worst 0.160 LSB at tt, 0.226 LSB at ss_cold, 0.113 LSB at ff_hot (limit 0.5) | held for the schematic; the datasheet's sigma(I)/I per corner is open (no datasheet yet, signoff/pending: datasheet) |
| DR-2 | wake-up spike: VCAS late, one IC for both arrays | IC = 6 I_REF (6 units of MP1; 3 units let VCH trail GH at -40 C in the high range once the start-up became fast); one cascode line per array (VCL, VCH) through steer; small cascodes (low 0.5/1 um, high 4/1 um); VCAS from a two-diode stack that is insensitive to IC near its final value | project rows cascode_lead (t_gl_us - t_vc_us >= 0) and wakeup_overshoot (<= 1.2) at every corner, -40/27/105 C, both ranges: lead 24-93 ns, overshoot 1.00; with the fast start-up (`signoff sim` wakeup runs at the three corners, -40/27/105 C, both ranges): lead 24-191 ns, overshoot 1.00-1.06 | held |
| DR-3 | range_ratio at ff/105 C: the unselected array leaked through one off device | code switches at the source-device gates (GLk, GHk, with parks); each array's cascode line parked at VSS when the array is unselected, so its cells hold two off devices in series | range_ratio row: 8.003 at tt, 7.998 at ss_cold, 7.869 at ff_hot (limits 7.76-8.24); dc bench prints the code-0 current per range | held for range_ratio; the code-0 current at ff_hot is over its budget (DR-4) |
| DR-4 | one model offset for both ranges | dc bench prints the code-0 current in each range's own LSB (i0_lo_lsb, i0_hi_lsb) | code 0 at ff_hot: 0.68 uA = 0.77 LSB in the low range, 0.97 uA = 0.14 LSB in the high range (budget 0.2 LSB); 0.027 and 0.005 LSB at tt | open: the low range misses its leakage budget at ff_hot, and the model (per-range LSB and offset) is not built (signoff/pending: model, viobiasdac:spec:model_agreement) |
| DR-5 | pd_current: wide MN2 and the injector across the supply in PD | NMOS switch MSW (gate PDB) in series at MN2's drain; the start-up's injector and kick held off by a NOR with PD, its sensor node at VDD with the replica off (VBN parked) | pd_current row at ff_hot: 29.4-32.6 nA over codes 0/31 and both ranges (limit 300, budget 150); 40.1-43.3 nA with the new start-up and IC (`signoff sim` pd at ff_hot); the pd bench prints each named contributor's channel current (c_mn2_na, c_msw_na, c_minj_na, c_mjn_na, ...) | held |
| DR-6 | headroom binds at ff/105 C too; master cascode margin | VCAS from a two-diode stack so that V_X falls with temperature (0.30-0.31 V at ss_cold, 0.25 V at tt, 0.20-0.21 V at ff_hot); the dc bench prints every line; the margins bench (schematic only, outside CI) prints V_X, GL - V_X and the saturation margins V_DS - V_DSsat of the master's and bit 4's first cell's devices | margins bench (schematic core, wider master cascodes): master cascode margin -32 to -37 mV at tt and ss_cold, -15 to -30 mV at ff_hot; source devices +82 to +199 mV at tt and ss_cold but -34 to -41 mV at ff_hot, the master's within 6 mV of bit 4's; compliance row 0.96% at ss_cold (limit 2%) | open: the master cascode sits below the kit model's V_DSsat at every corner and the source devices below it at ff_hot (budget: V_DSsat + 50 mV); the crossing run ff/105 C/1.08 V is not recorded (signoff/pending: crossings) |
| DR-7 | gate line slew and C/gm at ss/-40 C | IM = 8 uA (8 units of MP1) into 16 low units or 2 high units; gate lines are the masters' own gates plus the selected bits' | wakeup row: t_gl_us 1.12-1.37 us and t_settle_us 1.39-1.55 us at ss_cold; 0.89-1.16 us and 1.10-1.31 us at tt (limit 3 us; the stretch row's 1 us is missed) | held for the 3 us row |
| DR-8 | dnl CI time | the dnl bench sweeps one bench source through codes 0-31 in a single dc analysis, in Gray order (one bit a step, so about half of the points converge from the one before), after one transient at code 31; no figure unless the sweep's code 31 carries the transient's output current and every code the transient's I_REF within 0.1%; the bit-swap fault aims at the two-run project row dnl_typical | hand runs, tt, -j 1: 8.6-10.6 s a run against 17.3-21.3 s with 32 ops; ff_hot 6.7 s against 11.8 s; every figure within 1.3e-4 LSB of the op bench at tt, ss_cold and ff_hot, samples 1 and 2, both ranges | held at tt and ff_hot; at ss_cold a run still takes 22 s (docs/failures.md, entry 23) |
| DR-9 | the gmr bench's typical constant goes stale | project row gmr_typical: gmr_rel at tt, 27 C within 1.000 +- 0.005 in both ranges; the constants are cited in the bench with the run that made them | gmr_typical row: 1.000 in both ranges | held |
| RV-2 | CI time: the bit-swap fault reran the 180-run dnl row | project row dnl_typical (tt, both ranges, no samples); the fault's fails names it; the dnl bench made cheaper (DR-8) | `signoff run --only faults` on a clone (-j 1): caught by spec:dnl_typical, 16.0 LSB at code 8 in the low range against 0.0013 clean, 2 runs in 16 s | held; make test not rerun |
| RV-3 | code 0 at ff/105 C, low range, 653-680 nA | the margins bench prints, per range at code 0, one unselected cell's and one selected-array off cell's cascode channel current, each times 31, the rest and the stack nodes | ff_hot low range: 542 nA through the unselected high array (17.5 nA a cell, stack node 54 mV), 136 nA through the low array's off cells (4.4 nA each), 0.7 nA elsewhere; high range 88 + 887 nA; tt 10.2 + 3.3 nA low, 1.5 + 19.9 nA high | open: no cut in steer or pdpark (docs/failures.md, entry 7); the model carries it as the per-range offset |

Findings of the review of the first whole circuit (the project's design review, "Review of the
first whole circuit"); figures from `signoff sim` runs of the named benches (schematic).

| id | finding | what was changed | run or figure that shows it | state |
|---|---|---|---|---|
| RV-1 | start-up weak at ss: VBN stalls at 0.22-0.34 V for 0.35-0.45 us, the injector peaks at 2.4-4.0 x I_REF | sensor of weak pull-up, replica NMOS on VBN and logic gain (rail-to-rail output); injector that pulls VBP down through MP1's diode; kick into VBN; IC = 6 I_REF (docs/failures.md, entries 14-19) | wakeup prints t_start_us and t_ref_us; project row ref_start (t_ref_us <= 0.25 us) at every corner, -40/27/105 C, both ranges: t_ref_us 0.002-0.136 (was 0.65-0.90 at ss_cold), t_settle_us 0.37-0.88 (was 1.39-1.55 at ss_cold); startup bench: inject_peak_ramp_iref and inject_peak_pd_iref 18-33 at tt, ss_cold, ff_hot, inject_end_iref under 4.4e-4 | held |

## Departures from the architecture's port lists
- bmref has a seventh port, VBPM (MP2's gate), tied to VBP in the top cell, so that the loopgain
  bench can break the loop at a gate; in the IP it is always the VBP net.
- bmref does not use PD, startup does not use PDB, biasgen does not use PD or PDB: the
  ports stay so that every bias block takes the same control pair (each file says why).

## Budgets of the architecture not met yet (no locked row fails on them)
- Supply current: 16.0 uA at tt (`signoff sim` supply) against the architecture's 14 uA budget
  (limit 20), since IC went from 3 to 6 I_REF (RV-1 above).
- Code-0 current in the low range at ff_hot, 0.77 LSB against 0.2 LSB (DR-4 above).
- Saturation margins of the master cascode (every corner) and of the source devices (ff_hot)
  (DR-6 above).
- CI time, 33.2 min against 30 (DR-8 above).
