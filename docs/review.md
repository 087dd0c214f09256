# viobiasdac: review table

Each finding of the project's design review, what the circuit does about it, and the run that
shows it holds, or "open" with the reason. Version 3's findings (DR3) come first, with their own
runs; then the two-channel plan's findings (DR2) and RV-6 to RV-10; their figures, unless a line names another run, are from version 2's CI run: `bash
.ci/run` on a fresh clone of commit 10347e0 (make test 28.4 min), dac_core extracted, the other
blocks schematics. The tables after them are version 1's; unless a line names another run, their
figures are from its CI run: `bash .ci/run` on a fresh clone of commit a13a948 (its `make test`, `signoff run` on
signoff/viobiasdac.toml and signoff/dac_core.toml), with dac_core extracted from its layout and the
other blocks as schematics. Corners: tt (tt, 1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs
passives), ff_hot (ff, 1.32 V, 105 C, bcs passives); the wakeup and gmr rows also run each corner
at -40, 27 and 105 C. Crossings: docs/crossings.md (`make crossings` on the circuit of commit 81edb16).

## Design review of version 3's first step (a reference that lands in one pulse)

"CI run (v3)" is `bash .ci/run` on a fresh clone of commit 81edb16 (make test 33.6 min; its
`signoff run` on both configurations), dac_core extracted, the other blocks schematics with the
floorplan's wire-load estimates. "Start run" and "wake run" are the same benches by `signoff sim`
on the start-up of commit e4730ac (not a sign-off), before the injector's tail was cut
(docs/failures.md, entry 57).

| id | finding | what was changed | run or figure that shows it | state |
|---|---|---|---|---|
| DR3-1 | a landing within 10% of I_REF is below any sensor's mismatch | rows start_pulses (1 an event), start_landing (at least 0.5), start_fallback (at most 5%), start_inj_off (0.1%) and start_time (1 us); start-up C, a balance sensor on the PMOS side with a proportional injector, and a sink on the injector's gate from a copy of MP1 that ends the pulse with the sensor (docs/failures.md, entries 48-50, 54, 57) | CI run (v3): one pulse in all 120 events; start_time 0.744 us at worst (ss_cold); landing 0.456-1.98, under 0.5 in 5 events (ff_hot); fall-back above 5% in 24 of 120 events, up to 98.3% (ss_cold sample 27), the copies' mismatch moving the trip (entries 49-50, 57); injector once landed 0.120% in ff_hot sample 20 (entry 55). Start run (e4730ac): landing 0.498-1.733, fall-back up to 73.3%, loop tail tau 17-147 ns (ss_cold), 37-109 ns (ff_hot) | start_pulses and start_time met; start_landing, start_fallback and start_inj_off open (signoff/pending) |
| DR3-2 | doubling I_REF costs 21.0 uA at tt | I_REF kept at 1 uA; MP1, MP2 and the legs at the same W/L and half the area (1.4u/1.4u; legs 11.52u/1.4u) | CI run (v3): supply_current 19.04 uA at tt (limit 20, budget 19); ch_match sigma 1.60% high range, 1.01% low (30 samples at tt); the ch_gain stretch rows 2.01% (A, missed) and 1.89% (B) | held; the 19 uA budget missed by 0.04 uA |
| DR3-3 | CI time with a 1 ns step in every start sample | the start deck runs only its two events (6 us); the extra-load cases with samples and the VDD-side load are `make start-load` | CI run (v3): make test 2015 s on 8 cores; 15,296 run-seconds, of which dnl 6807 (182 runs; 44 of a run's 54 s in its 32-point code sweep) and start 4620 (61 runs at a 1 ns step; 2 ns ran one case deck in 39 s against 66 s, but stopped one sample in 60 before, entry 46) (README, CI time); the code sweep restarts gmin stepping at 31 of its 32 points at ss_cold, and five solver settings and a stepped drive on one case deck saved nothing without moving the figure (docs/failures.md, entry 58) | open: the 13,000 run-second budget missed by 2,300 in that run, by 645 and 1,217 in the CI runs of 1330acd and 5ba2e85; met (10,513) in that of 349121f, the same circuit (signoff/pending, ci_run_seconds) |
| DR3-4 | the start-up must not hang on the law pin's weak-inversion pair | the sensor reads the loop's current on the PMOS side (copy finger against a copy of MP1) | hand runs of the start deck at tt with a trial weak pair in bmref (entry 53): the injector ends and stays off (0.0005% of I_REF), one pulse an event; the landing 1.15-1.34 with 15-34% fall-back (L 0.5 um) and 1.20 with 20% (L 0.25 um), against 0.88-0.92 and 0.6% on the strong pair | open for step 2: the law pin's pair, its tap and the kick are chosen together |
| DR3-5 | the start deck tied its extra VBP capacitance to VDD | the deck takes cvbp (to VDD), cvbps (to VSS) and cvbn (VBN to VSS); CI runs the VSS-side case at ss_cold (start_load_pulses, start_load_time), `make start-load` the VDD side and 10 samples of each | start run, 1 pF on VBP to VSS and 0.2 pF on VBN at ss_cold: the ramp needs no injector (0 pulses; the loop starts from above by itself, entry 52), the release one pulse landing at 0.59; 1.777-1.781 us to 1% (limit 1.5 us), loop tail tau 412 ns (budget 330 ns). `make start-load` on commit e4730ac's circuit, ss_cold: VDD side (1 pF to VDD, 0.2 pF on VBN) one pulse an event, landing 0.59-0.60, tau 381-413 ns, the outputs not within 1% by the end of either event (2.4 us); 10 samples: one pulse in all 20 events, landing 0.36-0.80 (6 of 20 under 0.5), no fall-back, 5 of 10 samples not within 1% by an event's end; VSS side, 10 samples: 0 pulses on every ramp and 1 on every release, landing 0.36-0.79, 1.61-2.14 us to 1% | open (signoff/pending, start_load rows) |
| park | both channels asleep: ISU and biasgen's vca, vcb rested at 0.78-0.90 x VDD | a PMOS on PD_REF's complement parks each at VDD (docs/failures.md, entry 62) | CI run of 1330acd: gates_parked 0 of 108 nets, every corner | fixed |
| short sleep | charge left in the seed's pull-down chain lifts W on release after a sleep of a few tens of ns or less | stated in the README's Results and the datasheet's Cold wake | no new run | open: wakeup_1us fails at ss_cold |

## Design review of the two-channel plan

Runs named in a line are `signoff sim` (not a sign-off) on the commit it names; "CI run" is
version 2's, named at the top of this file.

| id | finding | what was changed | run or figure that shows it | state |
|---|---|---|---|---|
| DR2-1 | a second channel on the same VBP and VCAS: B's wake or range step pulled A down by up to 99.9% | no node shared between the channels but VBP: each master makes its own cascode bias from its own current (the IC leg and VCAS are gone); both legs flow while the reference runs; a sleeping channel parks its bit lines only; each leg cascoded with its own gate bias (docs/failures.md, entry 31) | xtalk row (running channel at full scale in each range; the other wakes, toggles its range twice, steps 31-0-31, sleeps; both roles): CI run 0.05-0.65% at the three corners, both ranges, both roles, back within 1% at once (xtalk_settle 0); `make xtalk` on commit b5110ff, three corners and six crossings, the other waking in either range: 0.05-0.86%, never out of 1% for longer than a time step (docs/crossings.md) | held |
| DR2-2 | channel match: each channel's own errors add, sigma about 1.25% low, 1.74% high | none beyond the plan's sizes | ch_match row, 30 samples at tt (CI run): sigma 1.02% (low range), 1.36% (high) of (I_A - I_B) / mean; the stretch 1% missed in both ranges; each channel's gain over I_REF, sigma/mean 1.36-1.59% (A), 1.48-1.53% (B) | held (2%); the 1% stretch missed |
| DR2-3 | the self-biased cascode at ff/105 C: IM R_C rises x1.55 hot while G falls, the master's stack node falls below the cells' | a wide NMOS diode in weak inversion (low 120u/0.5u, high 250u/0.5u) in place of R_C, whose drop falls with temperature; low master cascode 0.63 um (entry 34) | margins bench, schematic, commit cc953ff: master minus bit 4 stack node within -6.8 to +6.8 mV at the three corners and six crossings (R_C: down to -112.5 mV at ff_hot); source margin at ss_cold 144 / 154 mV (R_C: 12.5 / 30.4 mV); core_gain at ff_hot 1.0018 high range (signoff run signoff/dac_core.toml, extracted; R_C 1.021); range_ratio CI run 7.839 at ff_hot (least), 7.793 at ff_wcs_hot and 7.806 at ff_hot_lowv (dc bench, extracted) | held; the cascode line's lead on the gate line fails at ff_hot, 105 C, high range (cascode_lead, signoff/pending, entry 35) |
| DR2-4 | warm wake: a sleeping channel's bit lines at VSS take G down on a wake | none: the plan's circuit | wake_warm row (B wakes at full scale in each range while A runs), CI run: 0.213-0.303 us, worst at ss_cold (limit 1 us); the model bench's warm wakes 0.19-0.30 us; the cold wake with both channels, CI run: 0.233-1.027 us, worst at ss_cold, 105 C | held; 3-4x faster than the plan's 0.75 us, so the model's warm wake has its own time constant per range (tauw) rather than the cold one without its dead time: with the cold one the model's warm wake read 0.81 us against the transistors' 0.22-0.30 us (model bench, a helper's first runs); model_agreement 0.043-0.199% on both channels |
| DR2-5 | xtalk at ss_cold, 3.2% in the trial, from VBP and the waking leg's drain | the node that moves is printed by the xtalk bench: the other channel's IM (0.4-0.75 V), its mirror's drain behind the cascode (44-117 mV), VBP (0.5-1.7 mV); cascoded legs rather than VBP decoupling, which the start-up does not tolerate (entry 37) | `make xtalk` (above); ref_start and ref_loop after the change, CI run: ref_start 0.158 us at worst (ss_cold, 105 C), ref_loop 0.593-0.615 | held |
| DR2-6 | CI time with the two-channel top | dnl's code sweep without noopiter (half the time at ss_cold, entry 33); the full xtalk set and the warm wake at every temperature are make targets; CI runs one xtalk deck per corner and range and one wake_warm run per corner | CI run: make test 1706 s (28.4 min), with 60 start and 30 overshoot sample runs and 60 match runs added; the dnl bench 182 runs of 31.4 s on average on 8 cores | held (under 30 min) |

## Review of the version 1 circuit, continued

| id | finding | what was changed | run or figure that shows it | state |
|---|---|---|---|---|
| RV-6 | the startup bench's 20 ns step stopped on 'timestep too small' at the firing in 10 of 50 samples | a short start-up deck (start: a 10 ns supply ramp, then a run, a sleep and a PD release) with 30 samples at ss_cold and ff_hot; its step limit 1 ns, since with 2 ns one sample in 60 still stopped (docs/failures.md, entry 46); the dnl deck's limit 20 ns, since with 50 ns one of its 180 runs stopped at the firing | CI run (v3): all 60 start samples ran through both events, and all 182 dnl runs gave a figure | held |
| RV-7 | IM floated in power-down and was kicked above VDD; the wakeup bench released from a state never run | both legs' drains parked (biasgen); the wakeup bench runs, sleeps 4 us, then releases both channels; overshoot deck with 30 samples at ff_hot, -40 C, high range | overshoot_samples row, CI run (v3): 1.146 at worst (ff_hot, -40 C, sample 27; limit 1.2); 1.481 on commit e583b01 before the injector's tail was cut (docs/failures.md, entry 57), 1.124 in version 2's CI run; the same bench at ss_cold, -40 C on 81edb16's circuit 1.138 (entry 57); legs_parked: IM at most 0.442 of VDD while asleep | held |
| RV-8 | 8 of 50 samples land short on the first injector pulse at ss/-40 C | start-up C (DR3-1; docs/failures.md, entries 48-50, 54, 57) | CI run (v3): one pulse in all 120 events at ss_cold and ff_hot; landing 0.456-1.98 | held for the pulses; the landing and fall-back open (DR3-1) |
| RV-9 | the wake-up tail at ss_cold/105 C is the reference loop's own settling | MP1, MP2 and the legs at half the area (DR3-2), start-up C | CI run (v3): the cold wake 0.718 us at worst (ss_cold, high range, 105 C; version 2's CI run 1.027 us), so the wakeup_1us stretch is met; ref_start 0.203 us at worst | held |
| RV-10 | a 2 ns PD glitch: the sensor does not fire and the loop regrows by itself | none asked; `make glitch` records it | `make glitch` on commit d00aea4 (the circuit of the CI run; start deck with pdw = 2 ns, extracted core, no mismatch): 0 injector pulses on the glitch; both outputs within 1% 1.068-1.070 us after it at ff_hot, 1.183-1.187 us at ss_cold, 105 C (within the 3 us wake-up) | recorded, outside CI |

## Design review of the plan

| id | finding | what was changed | run or figure that shows it | state |
|---|---|---|---|---|
| DR-1 | dnl at ss/-40 C: a 4 um² unit gives sigma(I)/I near 3% | unit source devices at W*L >= 10 um² in both arrays: low 1.12 um x 9 um, high 3.18 um x 3.18 um; every cell its own instance | dnl row, 30 samples, both ranges: worst 0.181 LSB at tt, 0.268 LSB at ss_cold, 0.117 LSB at ff_hot (limit 0.5) | held; the full scale's sigma/mean over the 30 samples per corner and range (dnl bench, CI run of e54a263, extracted core): 2.8-5.4%, mostly the reference's (docs/datasheet.md); the unit's own sigma(I)/I is not measured |
| DR-2 | wake-up spike: VCAS late, one IC for both arrays | IC = 6 I_REF (3 let VCH trail GH at -40 C in the high range once the start-up became fast, docs/failures.md entry 17); one cascode line per array (VCL, VCH); small cascodes; VCAS from a two-diode stack insensitive to IC near its final value | project rows cascode_lead and wakeup_overshoot, every corner, -40/27/105 C, both ranges: lead 16-180 ns, overshoot 1.00-1.06 (limit 1.2); at the crossings 16-147 ns and 1.00 | held |
| DR-3 | range_ratio at ff/105 C: the unselected array leaked through one off device | code switches at the source-device gates (GLk, GHk, with parks); each array's cascode line parked at VSS when unselected, so its cells hold two off devices in series | range_ratio row: 7.989 at tt, 7.988 at ss_cold, 7.819 at ff_hot (limits 7.76-8.24); 7.766 at the crossing ff, 105 C, 1.32 V, wcs passives | held; thinnest at the fast, hot, weak-resistor crossing (the code-0 leakage of RV-3 rides on the low range's full scale) |
| DR-4 | one model offset for both ranges | the model carries an offset (the code-0 current), an LSB and a power-down current per range, fitted at each corner by the model bench from every code; the dc bench prints the code-0 current per range in its own LSB | model_agreement (model bench, CI run of e54a263, extracted core): 0.158% of full scale at ff_hot (high range, code 15), 0.045% at tt, 0.043% at ss_cold (limit 2%); the committed constants the same (model_shipped); offsets at ff_hot 679 nA = 0.80 LSB (low) and 975 nA = 0.14 LSB (high), 13 and 21 nA at tt | closed for the model. The 0.2 LSB leakage budget is still missed in the low range at ff_hot (RV-3; core_gain on signoff/pending) |
| DR-5 | pd_current: wide MN2 and the injector across the supply in PD | NMOS switch MSW (gate PDB) in series at MN2's drain; the start-up's injector and kick held off by a NOR with PD, its sensor's replica off (VBN parked) | pd_current row at ff_hot: 40.1-43.3 nA over codes 0/31 and both ranges (limit 300, budget 150); contributors printed by the pd bench: pull-up 5.1 nA, MN2 2.7, injector 0.9, kick 0.4 | held |
| DR-6 | headroom binds at ff/105 C too; master cascode margin | VCAS from a two-diode stack (V_X 0.30 V at ss_cold, 0.25 V at tt, 0.21 V at ff_hot); the master cascodes widened (0.6 um low, 4.8 um high) since they work in triode; the margins bench (schematic only, outside CI) prints V_X, GL - V_X and V_DS - V_DSsat of the master's and bit 4's devices | margins bench (hand runs, schematic core): master cascode -32 to -37 mV at tt and ss_cold, -15 to -30 mV at ff_hot; source devices +82 to +199 mV at tt and ss_cold, -34 to -41 mV at ff_hot; at the crossing ff/105 C/1.08 V: master cascode -31 / -17 mV (low / high), source devices -39 to -46 mV; compliance row 0.964% at ss_cold; three recorded attempts on VCAS (docs/failures.md, entry 20) | open: below the budget (V_DSsat + 50 mV) for the master cascode everywhere and the source devices at ff; the rows that depend on it hold, except core_gain at ff_hot (signoff/pending) |
| DR-7 | gate line slew and C/gm at ss/-40 C | IM = 8 uA into 16 low units or 2 high units; the fast start-up has the reference up within 0.14 us | wakeup bench: t_gl_us 0.47-0.67 us and t_settle_us 0.78-0.88 us at ss_cold; 0.21-0.55 us and 0.46-0.72 us at tt (limit 3 us, stretch 1 us met) | held |
| DR-8 | dnl CI time | one dc sweep of a bench source through the 32 codes in Gray order after one transient at code 31; no figure unless the sweep's code 31 carries the transient's output current and every code the transient's I_REF within 0.1% | CI run: 182 dnl runs of 27 s on average under an 8-wide load (tt 20 s, ss_cold 48 s, ff_hot 14 s; 31 s with 32 operating points in the previous CI run); dnl figures within 1.3e-4 LSB of the op bench (hand runs, samples 1 and 2, three corners); make test 14.3 min in all | held; at ss_cold the sweep still needs gmin stepping at almost every code (docs/failures.md, entry 23) |
| DR-9 | the gmr bench's typical constant goes stale | project row gmr_typical at tt, 27 C within 1.000 +- 0.005; the constants retaken from the extracted core (commit 129f822) and cited in the bench | gmr_typical row: 1.000 in both ranges | held |

## Review of the first whole circuit

| id | finding | what was changed | run or figure that shows it | state |
|---|---|---|---|---|
| RV-1 | start-up weak at ss, 1.08 V: VBN stalls at 0.22-0.34 V for 0.35-0.45 us, the injector peaks at 2.4-4.0 x I_REF | sensor: weak pull-up against a replica NMOS on VBN, then logic gain (rail-to-rail output); injector that pulls VBP down through MP1's diode; a kick into VBN; IC = 6 I_REF (docs/failures.md, entries 14-19, 24) | wakeup bench prints t_ref_us and t_start_us; project row ref_start (t_ref_us <= 0.25 us) at every corner, -40/27/105 C, both ranges: 0.002-0.136 us; wakeup at ss_cold 0.78-0.88 us; startup bench: injector peak 31.7-32.8 x I_REF at ss_cold, 26.6-26.7 at tt, 18.1-18.2 at ff_hot, 12.0-54.2 at the crossings, 4.4e-4 x I_REF at the end at worst (ff_hot); start-up rows 1.000 everywhere. Before and after, wakeup at ss_cold (same bench, `signoff sim`, schematic, below) | held |
| RV-2 | CI time with the layout added | the bit-swap fault aims at the two-run project row dnl_typical (tt, both ranges, no samples); the dnl bench's code sweep (DR-8) | CI run: make test 14.3 min with DRC, LVS and extraction in it (33.2 min before); bit3_on_gl2 caught by dnl_typical (16.0 LSB against 0.0026), the fault check 27 s | held |
| RV-3 | code 0 at ff, 105 C, 1.32 V, low range: 653 nA | the dc bench prints the code-0 current per range; the margins bench (schematic) splits it | dc bench, CI run: low / high range 0.68 / 0.97 uA at ff_hot, 13 / 21 nA at tt, 0.11 / 0.34 nA at ss_cold. Margins bench (hand runs, schematic): at ff_hot, low range, 542 nA through the unselected high array (31 cells of 17.5 nA: both its gates parked, its stack node at 54 mV, so the 4/1 um cascode at V_GS = -54 mV still leaks) and 136 nA through the low array's 31 off source devices; high range 88 + 887 nA; tt 10.2 + 3.3 nA (low), 1.5 + 19.9 nA (high). Split by terminal and mechanism (one hand run of the core_gain deck at ff_hot, low range, extracted core, commit 521f3f2, a second copy at code 0 with IOUT held at the bench's 0.7475 V; PSP103 operating-point outputs; Design failures met, and their fixes, entry 47), nA: unselected high array into IOUT 521.667 = channel 521.525 + junction 0.016 + gate tunnelling 0.125 + GIDL under 1e-9; low array into IOUT 135.364 = channel 135.360 + junction 0.003 + gate 0.001 (its 31 off source devices: channel 135.344, junction 0.004, gate 0.010); IOUT in all 657.031 = channel 656.885 (99.98%) + junction 0.019 + gate 0.126. At code 31 the unselected high array carries 521.7 nA of core_gain's 594 nA excess (1.97 of its 2.24%) | open: the leakage is the devices' own, channel current at V_GS = 0 (a high cell 16.8 nA, the same as its 3.18/3.18 um source device alone at V_DS 50 mV; a low unit 4.37 nA; about 33 nA a square at ff, 105 C); no cut in steer or pdpark (every gate on both paths is parked within 5 uV of VSS; keeping VCH biased made it 1022 nA). A cut in dac_core: a PMOS per high cell lifting the unselected cells' stack nodes to VDD in the low range (single-device runs: 0.005 nA a cell into IOUT, 40 nA a cell from VDD; core_gain about 1.003 estimated, about 1.2 uA of supply a channel at ff_hot; not simulated on the core); the lead designer decides. The model carries the offset per range (signoff/pending: model) |
| RV-4 | full-scale change over supply: I_REF moves 7.6% at ss_cold | none (a stretch row) | supply_sens bench, CI run: iref_delta_pct 7.60% at ss_cold, 6.02% at tt, 5.35% at ff_hot; fs_supply 5.8-8.0% (stretch, limit 3%) | open: stretch row missed; a mirror with equal drain voltages is for after the specification is built |
| RV-5 | comments: headers summarise ports, steps and tests, cite the review and the plan, repeat reasons | every block, generator, bench and configuration trimmed to bare labels and the reasons an engineer would not expect: bmref, pdpark, the top level, the steer generator and six benches with comment-only changes (each file compared with its comments stripped), the others along with their design changes; size reasons stay beside each device; figures in comments checked, one corrected (docs/failures.md, entry 25) | reading | held |

Wake-up at ss_cold before and after the new start-up (`signoff sim signoff/viobiasdac.toml
wakeup --corner ss_cold`, schematic core, the same bench; before is the first circuit):

| case | t_ref_us | t_start_us | t_settle_us |
|---|---|---|---|
| -40 C, low range | 0.656 -> 0.017 | 0.670 -> 0.119 | 1.400 -> 0.783 |
| 105 C, low range | 0.897 -> 0.136 | 0.674 -> 0.094 | 1.548 -> 0.878 |
| -40 C, high range | 0.648 -> 0.017 | 0.676 -> 0.096 | 1.388 -> 0.774 |
| 105 C, high range | 0.896 -> 0.136 | 0.650 -> 0.075 | 1.531 -> 0.862 |

The CI run on the extracted core gives 0.786 / 0.877 / 0.775 / 0.862 us for the same four cases.

## Departures from the architecture's port lists
- bmref has a seventh port, VBPM (MP2's gate), tied to VBP in the top cell, so that the loopgain
  bench can break the loop at a gate; in the IP it is always the VBP net.
- bmref does not use PD, startup does not use PDB, biasgen does not use PD or PDB: the ports stay
  so that every bias block takes the same control pair.

## Budgets of the two-channel plan not met
- Warm wake goal 0.5 us: met (0.213-0.303 us); cold wake at ss/-40 C within 1 us: 0.85-0.86 us
  (wakeup, CI run), but 1.022-1.027 us at ss_cold, 105 C (the wakeup_1us stretch, RV-9).
- Channel match 1% (stretch): 1.02% low, 1.36% high (ch_match_1pct).
- Instance-to-instance full-scale spread 2%: not treated (a later step; docs/datasheet.md gives
  the dnl bench's full-scale sigma/mean per corner).
- Off-cell leakage at code 0, ff/105 C, 0.2 LSB: 0.80 LSB in the low range (RV-3, core_gain on
  signoff/pending).
- Start-up: one injector pulse an event (RV-8) and the start deck's 1 us: missed at ss_cold
  (signoff/pending).
- Supply current 18.5 uA at tt: 18.57 uA (limit 20), the legs' cascode gate bias adding 0.5 uA.

## Departures from the two-channel plan
- Each leg is cascoded, with a gate bias of its own (I_REF/4 a leg): the plan had plain legs and
  named VBP decoupling or a cascoded leg for DR2-5; the start-up tolerates no extra VBP
  capacitance (docs/failures.md, entry 37).
- The masters' cascode bias is a weak-inversion NMOS diode, not R_C (DR2-3).
- The model's warm wake has its own time constant (DR2-4).
- bmref, startup, biasgen and pdpark keep the port pair PD, PDN (PD_REF and its complement,
  nets pdr and pdr_n in the top level); biasgen takes VBN for its cascodes' gate bias.

## Budgets of version 1's architecture not met (no locked row fails on them)
- IC is 6 I_REF against a budget of 2-3 uA, and the supply current 15.98 uA at tt against 14 uA
  (limit 20): IC doubled so that VCH leads GH with the fast start-up (RV-1).
- Code-0 current in the low range at ff_hot, 0.78 LSB against 0.2 LSB (DR-4, RV-3).
- Saturation margins of the master cascode (every corner) and of the source devices (ff) (DR-6).
