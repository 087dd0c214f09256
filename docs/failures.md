# Design failures met, and their fixes

Each entry: what was seen, why, what changed. Runs named here are the schematic runs of the
spice/ blocks with the kit's models at the named corner (ss = ss, -40 C, 1.08 V, wcs passives;
ff = ff, 105 C, 1.32 V, bcs passives; tt = tt, 27 C, 1.2 V), made while sizing, before the benches
existed, with a throwaway deck of the same form as benches/wakeup.sp. That holds for entries 1-4.
Entries 14-19 and 22-23 come from `signoff sim` runs of the project's benches while designing,
with every block a schematic (before the core was drawn, its wire loads estimated); the other
entries name their runs, and say where the core was the extracted layout.

## 1. Master cascode in triode at ff, 105 C (single VCAS diode)
- Symptom: with VCAS from one diode NMOS (W/L = 0.3/2), the low master's V_X sat 70 mV below its
  cells' V_X at ff (0.309 V against 0.379 V), and the master cascode had 50 mV across it.
- Cause: the diode ran in strong inversion, so VCAS rose with the reference's 1.7x current at ff
  faster than the cascodes' VGS did; V_X rose to 0.38 V while GL, the source devices' VGS, stays
  near 0.36 V at every corner (constant gm), leaving the master cascode no headroom.
- Fix: VCAS from a stack of two diodes, a weak-inversion one (W/L = 10) over a moderate one
  (W/L = 2). V_X now falls with temperature: 0.31 V at ss, 0.26 V at tt, 0.22 V at ff, and the
  master's V_X is within 6-14 mV of its cells'.

## 2. Cascode line reached 99% after the gate line at ss (single VCAS diode)
- Symptom: at ss, VCL reached 99% of final 33 ns after GL did (DR-2 asks for the reverse).
- Cause: both lines follow the reference's settling; a strong-inversion diode's VGS needs its
  current within about 3% of final for 1% of VCAS, while GL (moderate inversion) needs 4%.
- Fix: the two-diode stack of entry 1, whose weak-inversion device makes VCAS insensitive to IC
  near its final value: VCL now leads GL by 70-95 ns at ss, tt and ff.

## 3. Range ratio 8.13 at tt with a short high-range cascode
- Symptom: range ratio 8.13 at tt (limit 7.76-8.24), 1.6% high.
- Cause: the high-range cascode at L = 0.5 um had enough drain-induced barrier lowering that its
  source node in the output cells (drain at IOUT, 0.63 V) sat 12.6 mV above the master's (drain at
  GH, 0.37 V); the source devices' output conductance turned that into 1.6% more current.
- Fix: the high cascode takes the low one's L = 1 um (W = 4 um, 2 fingers): ratio 8.005 at tt.

## 4. A false late settle from the output current's ringing (bench deck)
- Symptom: a trial wake-up deck reported 19 us to settle at tt; the output had settled in 1.2 us.
- Cause: without `method=gear`, trapezoidal integration made the current through the output's
  0 V ammeter alternate by 1.5% from one time point to the next.
- Fix: the configuration's [spice] options set method=gear (with reltol=1e-4), as knowhow advises
  for the kit's models; every bench runs with them.

## 5. The dnl bench's operating points cost more than its transient (CI time)
- Symptom: `bash .ci/run` on a fresh clone (its make test) took 33.2 min, over the 30 min aim;
  a dnl run took 17-21 s alone at tt (`signoff sim ... dnl --samples 0`, -j 1), of which the
  transient at code 31 was about 2 s.
- Cause: every `op` starts from the zero state, where direct Newton iteration does not converge
  on this circuit, so ngspice ran dynamic gmin stepping for each of the 32 codes (about 240
  iterations of 1.3-1.5 ms each). A 1000-iteration limit, gmin stepping off or in one step, DC
  sweeps of two bits at a time and the KLU solver saved 15% at best.
- Fix: one dc sweep of a bench source through the 32 codes in Gray order (entry 22), with
  `noopiter` so that a failed point skips the direct try, and KLU. A run now takes 8.6-10.6 s at
  tt and 6.7 s at ff_hot (was 11.8 s), with every figure within 1.3e-4 LSB of the op bench at tt,
  ss_cold and ff_hot, two samples each, both ranges. At ss_cold it is no cheaper (22 s; entry 23).
  The bit-swap fault now reruns the two-run project row dnl_typical in place of the 180-run dnl row.

## 6. The start-up injector peaks below its budget (all corners)
- Symptom: the startup bench (the CI run's `signoff run`, schematic) prints the injector's peak at
  2.4-4.0 x the final I_REF (inject_peak_ramp_iref, inject_peak_pd_iref) at tt, ss_cold and
  ff_hot, against the architecture's budget of at least 10 x until the loop holds.
- Cause: the sensor MSN starts to pull S, the injector's gate, down as soon as VBN rises, so the
  injector weakens while the loop is still taking over; its peak is set by MPU against MSN, not by
  the injector's size.
- Fix: a new start-up (entries 14-19): the sensor output swings to the rails and the injector
  pulls VBP down through MP1's diode. The startup bench now prints a peak of 18-33 x I_REF at tt,
  ss_cold and ff_hot (11.6 at ss, 105 C; 52.6 at ff, -40 C).

## 7. Code-0 current over budget in the low range at ff_hot
- Symptom: the dc bench (the CI run, schematic) prints 0.68 uA at code 0 in the low range at
  ff_hot, 0.77 of its LSB there, against a budget of 0.2 LSB (DR-4); the high range is at 0.14 LSB.
- Cause (margins bench, ff_hot, schematic): 542 nA (80%) through the unselected high array, 31
  cells of 17.5 nA, whose two off devices in series gain little because their stack node sits at
  only 54 mV: the cascode, 4/1 um at V_GS = -54 mV, still leaks like a single off device; 136 nA
  (20%) through the low array's 31 off source devices (4.4 nA each, X at 454 mV); 0.7 nA elsewhere.
- Fix: none in steer or pdpark. Every gate on both paths is already parked at VSS (the unselected
  cascode line and bit lines read within 5 uV of VSS), and the other parks those blocks can make
  leak more: a trial steer that kept VCH at VCAS in the low range (a throwaway edit, margins bench
  at ff_hot) gave 28.6 nA a cell and 1022 nA in all; source gates on would leave the cascode at
  V_GS = 0 (not run). A cut needs dac_core (the high cascode's size, or a third series device) or
  a rail below VSS; the model carries the offset per range.

## 8. Saturation margins below the kit's V_DSsat (master cascode; source devices at ff_hot)
- Symptom: the margins bench (schematic) prints the master cascode's V_DS - V_DSsat at -5 to
  -33 mV at all three corners, and the source devices' at -35 to -56 mV at ff_hot (budget
  V_DSsat + 50 mV, DR-6).
- Cause: the master cascode's V_DS is GL - V_X, about 0.07-0.17 V, while the low-voltage cascode
  needs V_X above the source device's V_DSsat; at ff_hot the overdrive under constant gm is largest
  and V_X (0.20-0.21 V) is below the source devices' V_DSsat.
- Fix: the wider master cascodes (entry 20) bring the master's stack node within 6 mV of its
  cells' but leave the margins about where they were; fs_typical, range_ratio, dnl and compliance
  hold, and the margins stay open in docs/review.md (DR-6).

## 9. Activ and Metal2 0.19-0.20 um apart across the low array's slots (DRC)
- Symptom: the kit's deck (`signoff run signoff/dac_core.toml --only drc`) found 144 Act.b and 31
  M2.b errors, all on the boundaries between low-array slots.
- Cause: the slot pitch (11.85 um) was set by the Metal1 space alone; the cascode's Activ then sat
  0.19 um from the next source device's, and a drain stub's end 0.20 um from the next VSS stub.
- Fix: low slot pitch 11.9 um.

## 10. Via1 off the 5 nm grid in the substrate tie strips (DRC)
- Symptom: 384 via1_drw_Offgrid errors, all in the rows of vias that join the VSS buses to the
  ptap1 strips.
- Cause: the via positions were the strip's length divided evenly, which falls between grid points.
- Fix: each position rounded to 10 nm.

## 11. A high-range dummy shorted the stack node of the cell above it (LVS)
- Symptom: `signoff extract signoff/dac_core.toml`: 147 devices in the layout against 160, IOUT
  lacking 8 sources/drains, GH4 and GH3 lacking gates; some high cells' source drains on VSS.
- Cause: the high slots interlock (3.95 um pitch): a cell's stack bar runs under it, beside the
  gate pad of the cell below. A dummy's tie line ran across the whole cell at that gate pad's
  height and so reached the stack bar of the cell above.
- Fix: high-range dummies tie every terminal on a line at the cascode gate pad's height, with a
  drop to the source gate pad; 160 devices and 16 ports match.

## 12. The core's full-scale gain is 2-4% high at ff_hot (schematic and extracted core)
- Symptom: core_gain (signoff/dac_core.toml) is 1.036 in the low range and 1.019 in the high range
  at ff_hot (limit 1.01), on the extracted core and on the schematic alike; 1.002-1.005 at tt and
  ss_cold.
- Cause: two parts, from hand runs of the core_gain deck at ff_hot with code 0 (schematic) and with
  probes on the stack nodes (schematic and extracted core, the same figures). The code-0 current, 0.68 uA (low) and 0.97 uA (high), is 2.5% and 0.5%
  of full scale. The rest, 1.0% and 1.5%, is the output cells' stack nodes sitting 14 mV above the
  master's (0.220 against 0.206 V low, 0.214 against 0.200 V high): their cascodes' drains are at
  IOUT (0.75 V), the master's at its gate line (0.36-0.37 V), and the source devices are below
  V_DSsat at ff_hot (entry 8), so their current follows V_DS.
- Fix: the stack part by wider master cascodes (entry 20); the low range's code-0 part stays, and
  the row is on signoff/pending. Entries 7 and 8 are its causes.

## 13. A netlist-only fault stops reaching the simulation once the core is drawn
- Symptom: with dac_core's layout key in signoff/viobiasdac.toml, the models configuration
  simulates the core extracted from build/gds/dac_core.gds; the bit3_on_gl2 fault patched only
  spice/dac_core.sp, which is then no longer simulated.
- Cause: the layout script takes its nets from the generator, not from the committed netlist.
- Fix: the fault patches spice/gen_dac_core.py and its committed output alike, and its build is
  `make gds`, so the slip reaches the drawn core too.

Entries 9-14 were met while redesigning the start-up, in `signoff sim` runs of the benches
(schematic) at the named corners, with --at temp and range_hi; ss_cold at 105 C is written
ss/105 C, and so on.

## 14. The sensor's pull-up carries ten times its drawn current
- Symptom: one PMOS of W/L = 0.15/10 with its gate at VSS, meant for about 0.05 uA, carried
  0.28-0.97 uA over the corners (operating point of the device alone, drain at VDD/2).
- Cause: narrow-width effect at the kit's least W; the device behaves as if several times wider.
- Fix: four such devices in series: 0.07-0.24 uA, which is also the sensor's static current.

## 15. An injector into VBP overshoots the whole reference (4.2 x at ss_cold)
- Symptom: with the injector pulling VBP down (about 29 x I_REF) and a sensor of the old kind
  (a long replica of MN1 against the pull-up), wakeup at ss_cold printed overshoot 4.2 (-40 C)
  and 2.5 (105 C): VBP fell to 0.25 V (final 0.565 V) and VBN rose to 0.87 V (final 0.49 V).
- Cause: MP2 mirrors the injected current into MN1, and VBN is a light node below threshold
  (it rose 0.4 V in 6 ns), so VBN runs far past the sensor's trip during the sensor's few ns of
  delay; the reference then decays from above at its own pace (about 300 ns), with IM and the
  output high all the while.
- Fix: a small, short-channel replica (little Miller kick into S) that trips early, and a kick, a
  PMOS from VDD into VBN, gated with the injector and sized so that VBN reaches the trip as VBP
  reaches its final value: overshoot 1.00 at ss_cold, 1.03-1.10 at -40 C elsewhere.

## 16. The landing moves with temperature (overshoot cold, slow VBP hot)
- Symptom: with that replica (2/0.5 um), the reference landed at its final value at -40 C but at
  about half of it at 105 C: overshoot 1.03-1.10 at -40 C, t_ref_us 0.18-0.21 at 105 C (limit
  0.25); every stronger injector moved the overshoot up and every weaker one t_ref_us.
- Cause: the sensor's trip voltage falls with temperature (the replica's threshold falls, the
  pull-up's current falls) while VBN's final value rises (0.49 V at ss/-40 C, 0.60 V at
  ss/105 C), so at 105 C the sensor stops the injector early.
- Fix: a longer replica (0.3/4 um), whose trip falls less with temperature, with a stronger,
  short kick (0.3/0.4 um) that keeps the trip early enough at -40 C; t_ref_us 0.002-0.14 and
  overshoot 1.00-1.06 over every corner, temperature and range.

## 17. The cascode line trails the gate line at -40 C once the reference starts fast
- Symptom: with the reference up in about 20 ns, cascode_lead (t_gl_us - t_vc_us) fell to -0.03
  to -0.16 us at -40 C in the high range at every corner; VCH reached 99% at 0.2-0.32 us, GH at
  0.10-0.16 us (ss_cold). Landing the reference lower did not help: GH then waits for the
  reference, but VCH still needs its slew.
- Cause: VCH is slewed by IC = 3 I_REF and carries 31 high-range cascodes of 4 um2, while GH is
  slewed by IM = 8 I_REF; the slow start had hidden this, since both lines then followed the
  reference.
- Fix: IC = 6 I_REF, with both VCAS diodes doubled (same current density: VCAS and V_X unchanged
  to 0.1 mV at ss_cold, tt and ff_hot); cascode_lead 0.024-0.19 us. The supply current at tt rose
  from 13.5 to 16.0 uA (limit 20, over the architecture's 14 uA budget), and the heavier VBP made
  the injector take W = 0.3 um.

## 18. The sensor node lags a fast supply ramp
- Symptom: the startup bench at ff_hot (high range) stopped with 'timestep too small' at VBN,
  0.1 us after its 10 ns ramp; before that, S sat at 0.5 V with VDD at 1.32 V and the injector was
  idle for about 100 ns.
- Cause: the weak pull-up chain cannot follow a 10 ns ramp, so S starts near the inverter's
  threshold, and the injector turns on late, from a half-started state.
- Fix: a small PMOS capacitor (0.3/0.3 um) from VDD to S, which lifts S with the ramp; both ranges
  then run, with an injector peak of 18 x I_REF during the ramp. A larger one (0.5/0.5 um) slowed
  the trip and raised the overshoot at ff/-40 C to 1.12.

## 19. An edge glitch read as the output's start (bench)
- Symptom: t_start_us printed 0.0006 at tt/-40 C and ff/-40 C.
- Cause: a 0.2 ns, 1.3 uA glitch at the output during the PD edge crossed 10% of a 13 uA final
  current; the figure took the first crossing.
- Fix: t_start_us takes the last rise through 10% of final after the edge.

A tried and dropped variant: an injector limited by a diode-connected NMOS, which stops pulling
once VBP nears the NMOS threshold, was too weak at ss/-40 C (t_ref_us 0.74), where that threshold
is near VBP's final value.

## 20. No cascode bias lifts V_X at ff_hot without a cost elsewhere (three attempts on VCAS)
- Symptom: core_gain at ff_hot 1.036 (low range) and 1.019 (high) (entry 12); the part from the
  stack nodes is 1.0% and 1.5%. The dc bench (schematic) prints VCAS 0.731 / 0.599 / 0.484 V at
  ss_cold / tt / ff_hot, V_X 0.30 / 0.25 / 0.21 V.
- Hand runs of the core_gain deck (schematic) with VCAS forced per corner: at ff_hot the gain is
  least near VCAS = 0.56-0.58 V, 1.0276 (low) and 1.0094 (high), against 1.036 and 1.019 at
  0.484 V; lower VCAS puts the source devices deeper in triode, higher VCAS the master cascode.
  At tt (VCAS 0.52-0.64 V) and ss_cold (0.62-0.70 V) it stays within 1.0015-1.0059. So VCAS
  alone can take 0.8% (low) and 1.0% (high) off the ff_hot gain, no more; the low range keeps its
  code-0 part (2.5%, entry 7).
- Cause: VCAS must rise by about 80 mV at ff_hot and not at ss_cold (compliance), while the
  cascodes' own VGS fall about 155 mV from ss_cold to ff_hot. A diode stack falls with temperature
  (VCAS at ss_cold goes up with it); a resistor in the stack rises with the overdrive but makes
  VCAS linear in IC, so the cascode line settles late (entry 2's mechanism); a wide diode adds
  capacitance to VCAS.
- Attempts (VCAS stack under IC = 3 I_REF; all other blocks unchanged; core_gain on the schematic,
  the schematic and extracted cores agree within 0.0001; wakeup rows on the extracted core):

  | attempt | VCAS stack | VCAS ss / tt / ff (V) | core_gain low, high: ss / tt / ff | compliance ss_cold | cascode_lead (18 runs) | other costs |
  |---|---|---|---|---|---|---|
  | as built | 10u/1u ng=2 over 2u/1u | 0.731 / 0.599 / 0.484 | 1.0020, 1.0028 / 1.0038, 1.0045 / 1.0360, 1.0194 | 0.96% | +21 to +87 ns, and -304 ns at ss_cold high -40 C (entry 21) | |
  | 1 | 10u/1u ng=2, 4 rppd segments (0.5u/29u), 40u/1u ng=8 | 0.738 / 0.637 / 0.579 | 1.0022, 1.0031 / 1.0049, 1.0057 / 1.0277, 1.0095 | 1.06% | all 18 missed: -52 to -136 ns, -462 ns at ss_cold high -40 C | range_ratio 7.857 at ff_hot; gmr_rel 1.0007 at tt |
  | 2 | 80u/1u ng=16 over 1u/2u | 0.740 / 0.629 / 0.553 | 1.0023, 1.0033 / 1.0046, 1.0053 / 1.0277, 1.0096 | 1.09% | high range -5 to -22 ns, -349 and -379 ns at tt and ss_cold -40 C; low +19 to +40 ns | overshoot 1.187 at ss_cold high -40 C (limit 1.2) |
  | 3 | 10u/1u ng=2 over 1u/1u | 0.776 / 0.657 / 0.563 | 1.0047, 1.0066 / 1.0061, 1.0070 / 1.0276, 1.0094 | 1.79% | +10 to +73 ns, -323 ns at ss_cold high -40 C | range_ratio 7.856; gmr_rel 1.0013 at tt |

  wakeup 0.94-1.55 us, fs_typical 0.999-1.001, gm_tracking 0.94-1.10 and dnl at tt (no samples,
  0.0013 LSB) held in every attempt that ran them (1 and 3).
- Fix: no VCAS attempt is kept (attempt 3 meets the high range at ff_hot but spends most of
  compliance's margin and some of the cascode lead; attempts 1 and 2 lose cascode_lead); the
  two-diode stack stays. The master cascodes are widened instead, 0.6u (low) and 4.8u ng=2 (high)
  for the cells' 0.5u and 4u: the master cascode works in triode at GL - V_X and needs more width
  than the saturated cell cascode at the same VGS to bring V_X up to the cells'. Drawn as a master
  unit of its own in the same slot (DRC clean, 160 devices and 16 ports match, 590.2 fF).
  - core_gain, extracted core (`signoff run signoff/dac_core.toml -j 2`), low, high: 0.9997,
    0.9992 / 1.0018, 1.0008 / 1.0253, 1.0024 at ss / tt / ff; the schematic hand runs gave the
    same. The high range is met at every corner; the low range misses at ff_hot by its code-0
    current alone (0.68 uA, 2.5% of full scale, entry 7).
  - Costs, extracted core (the dc deck's figures from its log, since its device probes stop it on
    an extracted core): range_ratio 7.989 / 7.988 / 7.819 at tt / ss_cold / ff_hot (was 7.869
    at ff_hot, limit 7.76-8.24); fs_rel at tt 0.996 (low) and 0.995 (high); gmr_rel at tt 0.9989
    and 0.9979 (limit 1.000 +- 0.005). Held: compliance 0.964% at ss_cold; wakeup at ss_cold
    -40 C and ff_hot 105 C, both ranges: t_settle_us 0.562-0.787, overshoot 1.000, vc_lead_us
    +0.038 to +0.102.

## 21. GH passes 99% before VCH at ss_cold, -40 C, high range (extracted core)
- Symptom: wakeup at ss_cold, range_hi = 1, -40 C on the extracted core: t_gl_us 0.777 us before
  t_vc_us 1.080 us, vc_lead_us -0.304 us (cascode_lead, limit >= 0); +0.048 us on the schematic core.
- Cause: from the waveform, GH passes 99% of its final 0.3854 V 0.78 us after the PD edge while VCH
  is still near 0.49 V of 0.73 V; the master cascode then takes over, GH dips to 0.373 V and the
  output from 65 to 60 uA before both settle. Only the extracted wiring differs from the schematic
  run; which line's capacitance tips it has not been separated.
- Fix: the new start-up's IC = 6 I_REF (entry 17) slews VCH twice as fast: on the extracted core
  the same case now gives vc_lead_us +0.069 us (t_vc_us 0.398, t_gl_us 0.468;
  `signoff sim signoff/viobiasdac.toml wakeup --corner ss_cold --at temp=-40`, extracted core).

## 22. A code sweep in binary order needs gmin stepping at nearly every point (dnl bench)
- Symptom: a dc sweep of the code 0..31 in binary order (tt, sample 1) fell back to gmin stepping
  at 27 of 32 points and took as long as 32 ops; smaller steps (a quarter or an eighth of a code,
  the drivers ramping) fell back more often.
- Cause: in a dc sweep, a point whose Newton iteration from the point before fails restarts gmin
  stepping from zero. Newton fails when cells switch: with dac_core replaced by resistors (a
  throwaway deck) all 32 points converged directly in 515 iterations in all; a sweep of the supply
  by 1 mV steps converges directly with dac_core in place.
- Fix: Gray order, one bit a step, 15-18 fallbacks at tt and ff_hot. The zero-state check of
  I_REF at every code stays, since each fallback starts from zero.

## 23. At ss_cold the Gray-order sweep still falls back at every point
- Symptom: 30-32 of 32 points need gmin stepping at ss_cold (-40 C), so a dnl run there takes
  22 s, as with 32 ops.
- Cause: at -40 C an off cell's X node carries femtoamperes; Newton from the point before does
  not converge when a cell turns on or off (steps of 10 mV of the code converge).
- Fix: none yet; 60 of the dnl row's 180 runs are at ss_cold.

## 24. The startup bench stopped on 'timestep too small' at ff, 105 C, 1.08 V (crossings)
- Symptom: `make crossings` (commit 129f822, extracted core): startup_fast and startup_slow had
  no figure at ff_hot_lowv in the high range; ngspice stopped 0.23 us into the run, "trouble with
  node pdf".
- Cause: after the 10 ns ramp the sensor node sits just under its inverter's threshold for about
  120 ns before the injector fires (a hand run of the same deck with 0.2 ns steps lands normally:
  VBN kicked to 0.69 V, then settled). The firing is a fast regenerative step, and from steps of
  50-100 ns ngspice does not find it.
- Fix: the bench limits its step to 20 ns (ratio_fast 1.000 there; 2 min a run, 44 s before at
  tt). The slow trip itself is left: the reference is up 0.13 us after the ramp.

## 25. A size reason that claimed a 10 mV drop across bmref's power-down switch
- Symptom: the comment beside MSW said W/L 7.7 drops under 10 mV at 1 uA; throwaway decks of the
  schematic (low range, tt and ff_hot) show 55 mV and 39 mV across it.
- Cause: a hand estimate from W/L alone; MSW's gate (PDB at VDD) is only about 0.5 V above its
  source, which sits near 0.66 V at tt, so it is barely on.
- Fix: the comment states the measured drop. No circuit change: MN2 stays in saturation (V_DS
  0.52 / 0.60 V against V_DSsat 0.17 / 0.25 V at tt / ff_hot).

## 26. The model gave nan at every code: Icarus's $isunknown
- Symptom: the first model sweep (model/sweep.sv, Icarus 13) reported "unknown input D=11111
  RANGE=0 PD=0" and nan at every code, with every input known.
- Cause: in Icarus 13, `$isunknown` of a concatenation reports 1 for some known values: a
  throwaway test gives 1 for {5'd31, 1'b0, 1'b0} and 0 once the last bit is 1.
- Fix: the model tests its inputs with an XOR reduction, `(^{...}) === 1'bx`, which is x on any
  x or z bit; tb_viobiasdac drives x and z into each of the seven inputs and counts the errors.

## 27. The model's output dipped at the start of a wake-up
- Symptom: tb_viobiasdac failed "range 1 wake-up holds through the dead time and rises
  monotonically" at tt, where the fitted dead time is zero.
- Cause: at t = t_go the exponential evaluated i_to + (i_from - i_to) x exp(0), which rounds
  below i_from by one unit in the last place.
- Fix: the trajectory holds i_from up to and including t_go.

## 28. A code change inside the dead time cut the dead time short
- Symptom: reading the model: a code change while PD had just fallen restarted the exponential at
  once from the power-down current. A throwaway copy with the old branch fails the new check at
  ss_cold (the one corner with a dead time, 20-41 ns).
- Cause: the change was treated as a change while awake, with t_go set to the present time.
- Fix: a change before t_go keeps t_go and the power-down start; tb_viobiasdac checks it.

## 29. Icarus would not pass the corner name down to the model
- Symptom: the first model sweep stopped at elaboration: "Unable to bind variable `CORNER'".
- Cause: Icarus 13 cannot override a `parameter string` of an instance with a parameter of the
  module above; a throwaway pair of modules shows the same with any name, and an untyped parameter
  binds.
- Fix: CORNER is an untyped parameter holding a string literal; the case items compare it as such.

## 30. `make characterise` failed on rows run outside their own corners
- Symptom: the first `make characterise` (commit 44e4b2d plus the model) ended with Error 1
  though every run gave its figures.
- Cause: `signoff sim` exits 1 when a row misses, and running fs_typical (a typical-only row) at
  ss_cold and ff_hot misses by design.
- Fix: the target ignores sim's exit code and fails only on a run with no figure ("not measured")
  or a sim that did not finish.

## 31. A range change on one channel moved the other by 5.6%
- Symptom: the first xtalk run (tt, the running channel in the low range, the other toggling its
  range): peaks of 4.0% and 5.6% about 1.2 ns after the range edge, back within 1% in 0.09 us;
  VBP fell 6.4 mV.
- Cause: IM lands on the newly selected master's parked cascode line (1.5 pF at VSS), and the
  waking leg's drain drops about 0.6 V within 2 ns; the leg's gate-drain overlap (16 um of gate
  edge) couples that into VBP (about 0.7 pF), and the running leg pushes the step into its own
  light cascode line, whose cells then spike. The sleep and code events gave 1% or less.
- Fix: a PMOS cascode in each leg (4u/0.5u). With one gate bias shared by both cascodes the peak
  fell only to 2.7% (that node, kicked 65 mV, carried the step to the other leg through its
  cascode's own overlap); with a gate bias per leg (0.25 uA each) the two legs share no node but
  VBP: 1.0% at tt, 0.7% at ss_cold, 0.2% at ff_hot (high range).

## 32. The cascoded legs lost 3% of full scale
- Symptom: dc bench at tt: fs_rel 0.969 (limit 0.97) once the legs were cascoded.
- Cause: the cascode holds each leg's drain about 0.32 V below VDD where MP1, a diode, sits at
  its V_SG (0.48 V); channel-length modulation at L = 2 um takes about 3% for that difference.
- Fix: the legs are 3% wider (16.48 um, fingers of 2.06 um): fs_rel 0.995 at tt. The legs' gate
  bias puts their drains about 1.5 overdrives below VDD, not at V_SG, so that IM keeps the
  cascodes in saturation at ss_cold.

## 33. The dnl bench's code sweep spent most of its time in gmin stepping
- Symptom: with both channels in the deck, one dnl run took 57-72 s at ss_cold and 18 s at tt
  (hand runs of the bench's deck, one thread); 180 of them gate CI.
- Cause: `option noopiter` sent every point of the sweep to dynamic gmin stepping, including
  those that converge from the point before.
- Fix: the option is gone: 33 s at ss_cold, 15 s at tt, with the same DNL to seven digits
  (0.0020496 and 0.0027176 LSB at ss_cold, 0.0012906 and 0.0026447 at tt).

## 34. The masters' stack node fell 67-112 mV below the cells' when hot (self-biased cascode, R_C)
- Symptom: margins bench (schematic core, A low / B high): master minus bit 4 stack node
  -112 / -92 mV at ff_hot, -99 / -81 mV at ff_wcs_hot, -85 / -67 mV at ff_hot_lowv; core_gain at
  ff_hot 1.038 / 1.021 (extracted); the source devices' margin at ss_cold only 12.5 / 30.4 mV.
- Cause: the cascode bias VC = G + IM R_C follows the constant-gm current (IM R_C 0.159 V at
  ss_cold, 0.382 V at ff_hot) while the cascode's V_GS falls with temperature; at ff_hot the
  cells' V_X (0.43 V) sat above G (0.35 V), so no master cascode width could reach it.
- Attempts: five pairs of R_C and master cascode width (R_C 60u to 36u; mcas 0.6u to 1.8u low,
  4.8u to 14.4u high): each traded the cold corner's gain for the hot one's; rhigh in place of
  rppd (-34 / -29 mV at ff_hot); a 1-I_REF cascode stack per channel (within 8.3 mV everywhere,
  but a cold wake overshot 2.03x at ss_cold, high range: VCH charged on 1 I_REF and lagged);
  an NMOS diode at L = 0.13 um (V_X 0.36 V at ss_cold: that length's threshold is about 0.1 V
  higher than at 0.5 um).
- Fix: a wide NMOS diode at L = 0.5 um in weak inversion (low 120u/0.5u, high 250u/0.5u) in
  place of R_C, whose drop falls with temperature (0.31 V at ss_cold, 0.12 V at ff_hot, low
  range); the low master cascode 0.63 um. Stack nodes within 6.8 mV of bit 4's at the three
  corners and six crossings, source margin 144 / 154 mV at ss_cold, core_gain 1.0018 in the high
  range at ff_hot (margins bench, schematic; dac_core run, extracted; commit cc953ff).

## 35. With R_C the cascode line trailed the gate line on every wake
- Symptom: a wake deck on both channels (extracted core): the selected cascode line reached 99%
  of final 83-153 ns after the master's gate line at every corner but ff_hot, -40 C.
- Cause: during the reference's slow final settling IM R_C moves in proportion to IM, so VC
  settles more slowly, relative to its final value, than G in strong inversion.
- Fix: the diode (entry 34) leads by 8-43 ns; at ff_hot, 105 C it still trails by 9.7 ns in the
  high range (+0.2 ns low): there a weak-inversion drop of 0.1 V moves, relative to its size,
  more than G does.

## 36. The start-up lands short or fires twice on the two-channel netlist (RV-8)
- Symptom: start deck (10 ns supply ramp, then a run, a sleep and a PD release; schematic, 30
  samples): at ss_cold the ramp fires the injector twice in 15 of 30 samples and the outputs
  are within 1% only after 0.68-1.43 us; at ff_hot one pulse, 0.92-1.04 us. Nominal PD releases
  land at 0.42 (ss_cold), 0.21-0.36 (ss, 105 C) and 0.34-0.63 (ff_hot) of I_REF before the loop
  finishes by itself.
- Cause: the landing is a balance of injector against kick, and VBP carries two 16 um x 2 um legs.
- Attempts, none kept: (a) a weaker kick (L 0.4 to 0.8 um): PD releases land at 0.82-0.93 of
  I_REF, but the wake-up overshoots 1.249 at ff_hot, -40 C and 3 of 14 ss_cold samples still fire
  twice; (b) sensors that end the pulse on VBP (against a weak NMOS chain: lands at 3x and rings;
  against a replica of MN1: 1.8x; no kick: 2.4x; a kick mirrored from MP1: 1.9-2.5x; more
  hysteresis on the sensor: the ff_hot ramp fires twice); (c) a latch reset by a VBN comparator
  made of copies of MN1 and MN2 with R: the copies' 20 um² of gate give a dynamic offset while
  VBN slews, which overshot VBN to 0.58-0.79 V and the output to 2.1-2.9x at ss_cold; (d) copies
  of MN2's and MN1's branches on VBP for 0.5 us after each firing: they settle off the reference's
  current (+1.1% at ss, 105 C; -3.9% at ff_hot), leave 0.78-1.12 us to 1% at ss_cold with
  mismatch, and stopped 2 of 6 tt wakeup runs on the time step at their switch-off; (e) MP1 and
  MN2 doubled with R halved (one pulse, 0.74 / 0.41 us ramp / PD at ss_cold) costs about 1 uA of
  supply and changes the resistor that sets gm, and still fires four times with 1 pF more on VBP.
- Fix: open; the start-up of version 1 stays, and start_pulses and start_time are on
  signoff/pending with their figures.

## 37. The start-up tolerates no extra capacitance on VBP
- Symptom: start deck with a capacitor from VBP to VDD (parameter cvbp): at ss_cold 3, 4, 7 and
  13 pulses per event at 0.25, 0.5, 1 and 2 pF; at ff_hot 0.25 pF still fires once but takes
  1.28-1.50 us to 1%.
- Cause: as entry 36: the injector's pulse ends on VBN's approach, which a heavier VBP delays.
- Fix: crosstalk was treated by cascoded legs (entry 31), not by VBP decoupling.

## 38. The model bench's transient rang at 9 MHz on the schematic core
- Symptom: model bench at tt on the schematic core (a characterisation run): channel A's
  output wobbled at about 9 MHz, 0.19% peak to peak before B's warm wake and 1.3% after, and the
  run took over 12 minutes against 26 s on the extracted core, which stayed flat.
- Cause: the deck's `.option klu`: the same deck without it (hand run, schematic, tt) is flat
  within 0.0006% after the warm wake and finishes in under two minutes; with it, it crawled at
  sub-nanosecond steps. A numerical artefact, not the circuit.
- Fix: the model deck runs without KLU.

## 39. The model's warm wake, taken as the cold one without its dead time, was 3-4x too slow
- Symptom: the model bench's first runs (tt and ss_cold): the model's warm wake reached 1% at
  0.81-0.82 us, the transistors at 0.22-0.30 us.
- Cause: the cold time constant (about 130-175 ns) is the reference's own settling; in a warm
  wake the reference is settled and only the channel's lines charge.
- Fix: a warm time constant per range (tauw), fitted to B's warm wake; code and range steps while
  awake use it too.

## 40. The model's Icarus bench passed a model that recomputed both channels on every input
- Symptom: a throwaway model that restarted both channels' exponentials on any pin change
  passed the first version of tb_viobiasdac.
- Cause: restarting an exponential from its present value changes nothing unless the time
  constant changes.
- Fix: a check that moves B's pins during A's cold rise (warm and cold constants differ there).

## 41. Icarus would not elaborate a ternary between two string literals
- Symptom: "Data types bool and string of ternary do not match" in the model.
- Fix: an if/else.

## 42. A longer step limit made the model bench slower
- Symptom: at ff_hot a 50 ns step limit took 12,162 iterations and 104 s, against 4,115 and
  45 s at 20 ns.
- Fix: the deck keeps 20 ns.

## 43. The datasheet generator read a figure by its first print
- Symptom: reading the generator: with a channel's print missing, the other channel's value
  would have stood in its place.
- Fix: every figure is read with the number of times its bench prints it; any other count stops
  the generator. A start-up sample that ngspice stopped is named in its table, not skipped.

## 44. A nanosecond spike on IOUT at a warm wake
- Symptom: for 2-3 ns after PD_B's release, before the settle proper, B sinks a pulse of 7.8 uA (low
  range, 0.51 of its final) and 23.7 uA (high range, 0.19) at tt, after a dip of -0.4 uA; B's output
  never passes its final value. The first record (-5.2 to +12.2 uA low, +15.5 uA high, model bench
  at tt) is not reproduced: the model bench's deck rerun at tt on the circuits of commits 10347e0
  and d32d477 gives -0.3 / +7.8 uA (low) and -0.4 / +23.8 uA (high), as the runs below.
- Cause: charge sharing, coupled into IOUT by the cascode line. The 31 units' bit lines, parked at
  VSS while B sleeps, take their gate charge from GL (or GH) as the transmission gates close: GL
  falls from 0.352 to 0.199 V within 2 ns (GH 0.363 to 0.169 V), and the cascode line follows it
  through its diode, VCL 0.568 to 0.411 V (VCH 0.558 to 0.369 V), most of it in the same 2 ns. That
  drop pulls IOUT through the core's capacitance to the cascode line and so out of the load. Meters
  in each branch of IOUT (charge in the first 5 ns, tt): low range 6.1 fC net, of which 7.8 fC
  through the VCL-IOUT wiring (50 fF extracted), 1.1 fC through the 31 low cascodes (their
  gate-drain overlap), -2.0 fC from the rising bit lines (GL4-IOUT 9.8 fF) and -0.5 fC elsewhere;
  high range 13.1 fC, of which 10.3 fC through the 62 high cascodes, 5.0 fC through the VCH-IOUT
  wiring (27 fF) and -1.8 fC from the GH lines. The dip before it is ENB's overshoot and EN's rise
  lifting GL and VCL by 1 mV through the gates' overlap. The load's gate steps 3.0 mV (low) and 6.0
  mV (high) with the pulse, in the direction it then settles.
- Runs: hand runs of the wake_warm deck of commit d32d477 at tt (extracted core; copied from
  `signoff sim`, tran as the bench's with a 10 ps step forced from 5.995 to 6.035 us; one copy with
  zero-volt meters in the core's IOUT branches: low cascodes, high cascodes, wiring to VCL, VCH, the
  GL and GH lines, the rest); the model bench's deck (model/char.sp, both ranges, tran only) at tt
  by hand on both commits.
- Fix: none needed; the pulse moves the load's gate 3-7 mV towards its final value, and no row
  judges it. wake_warm now prints ld_dev_mv, ib_spike_ua and ld_spike_mv (`signoff sim` of commit
  4d90e50 at each corner, extracted core, B low / high): 351 / 400 mV, 7.8 / 23.7 uA, 2.9 / 5.8 mV
  at tt; 386 / 421 mV, 7.8 / 21.7 uA, 3.3 / 6.0 mV at ss_cold; 331 / 406 mV, 9.6 / 27.4 uA, 3.3 /
  6.7 mV at ff_hot. ld_dev_mv is the whole swing from the sleeping level to the final one: the
  load's gate does not overshoot. The cheapest cut, if one is wanted, is in dac_core's layout (a VSS
  track between the IOUT and VC tracks would remove the wiring part: 7.8 of the low range's 6.1 fC
  net, 5.0 of the high range's 13.1 fC);
  a slower enable would lower the peak but not the charge. Neither was simulated.

## 45. A sweep with ideal cascode-bias sources understated the low range's gain
- Symptom: sizing the masters' bias with ideal sources in place of R_C, the low range's gain read
  about 1.3 points low at ff_wcs_hot.
- Cause: with a source in the parked master too, the two parks pulled GH to about -D/2, which cut
  the leakage the real circuit has.
- Fix: gains taken only from the real circuit (dc, core_gain benches).

## 46. One start-up sample in 60 still stops on the time step (RV-6)
- Symptom: CI run of 10347e0, start bench, ss_cold sample 23: 'timestep too small' at 0.28 us,
  node VBN, at the injector's firing, although the deck limits the step to 2 ns; start_pulses and
  start_time are not measured there.
- Cause: the firing needs a finer step than 2 ns in that sample; a gmin of 1e-11 does not help
  (hand run of that sample's deck).
- Fix: not applied. A hand run of the same deck with the step limited to 1 ns runs through (2
  injector pulses on the ramp, 0.80-0.95 us to 1%); it came after the CI run and would cost about
  a minute a start run, so it is the start deck's next change, with the start-up's (entry 36).

## 47. The low range's code-0 current at ff_hot is the off devices' own channel current (RV-3)
- Symptom: core_gain at ff_hot, low range, 1.0224 on the extracted core (the CI run of 10347e0; the
  same in `signoff sim signoff/dac_core.toml core_gain --corner ff_hot` on commit 521f3f2, whose
  circuit is d32d477's): IOUT_A 27135 nA against 31/16 x IM_A = 26542 nA, 594 nA (2.24%) over.
- Run: one hand run of that case's deck (range_hi = 0, extracted core from `signoff extract
  signoff/dac_core.toml`, ff, 1.32 V, 105 C, bcs passives) with a second copy of the IP: A in the low
  range at code 0, IOUT_A held by a VCVS at copy 1's IOUT_A (0.7475 V, the bench's voltage at code
  31). The PSP103 operating-point outputs of every array device (ids, idedge, iavl, ijd, ijs, igidl,
  igisl, igd, igs, igb; ide, ise to check the sum, within 1e-5 nA) at 8 us. Current into each
  terminal, nA, the 31 cells of each array summed:

  | devices | terminal | channel (subthreshold) | junction | GIDL / GISL | gate tunnelling | total |
  |---|---|---|---|---|---|---|
  | unselected high array, 62 cascode fingers (V_GS -49.8 mV) | IOUT | 521.525 | 0.016 | < 1e-9 | 0.125 (into VCH) | 521.667 |
  | same | stack nodes | -521.525 | 0.002 | < 1e-9 | 0.001 | -521.521 |
  | 31 high source devices (V_GS 0, V_DS 49.8 mV) | stack nodes | 521.518 | 0.002 | < 1e-9 | 0.002 | 521.521 |
  | low array, 31 cascodes (VCL 0.483 V, on) | IOUT | 135.360 | 0.003 | < 1e-9 | 0.001 | 135.364 |
  | 31 low source devices, off (V_GS 0, V_DS 0.444 V) | stack nodes | 135.344 | 0.004 | < 1e-9 | 0.010 | 135.358 |
  | IOUT, all | | 656.885 | 0.019 | < 1e-9 | 0.126 | 657.031 (meter 657.031) |

  Avalanche is under 1e-7 nA everywhere; the model's edge transistors are off (swedge 0). At code 31
  (copy 1, the row itself) the unselected high array carries the same 521.70 nA: 1.97% of the 2.24%;
  the other 72 nA (0.27%) is the low array's own gain against its master.
- Cause: the devices' own subthreshold current at V_GS = 0, about 33-35 nA a square at ff, 105 C.
  Single devices at the same voltages (a hand op deck of kit devices alone, ff_hot, the extracted
  sizes, not a bench of the project): one high cell with both gates at VSS, 16.83 nA and its stack
  node at 49.8 mV; its 3.18/3.18 um source device alone, 16.82 nA at V_DS 49.8 mV and 32.9 nA at
  0.7475 V; the cascode pair alone at V_GS 0, 72.2 nA; the 1.12/9 um low unit alone at 0.444 V, 4.37
  nA. The stack halves the source device's current and no more: the cascode (four squares) carries
  it at V_GS = -50 mV, so its stack node stays at 1.5 kT/q. Junctions, GIDL and gate tunnelling
  together are 0.15 nA of 657.
- Fix: none applied; core_gain stays on signoff/pending with this split. What the single-device
  runs show:
  - No change in steer or pdpark cuts it (entry 7); a longer high cascode of the same W/L (2 x
    4u/2u) leaks more, 18.7 nA a cell (stack node 64 mV); the 31 cells' sources on one off footer
    (40u/1u) cut it only to 307 nA (-41%), and the master would need the same footer.
  - Lifting the unselected high cells' stack nodes cuts it (the same deck, the node held by an ideal
    source): held at 0.2 / 0.3 / 1.32 V, a cell gives IOUT 0.20 / 0.015 / 0.005 nA (against 16.8),
    and the lift supplies 24 / 26 / 40 nA a cell from VDD (1.2 uA a channel at ff_hot with a switch
    to VDD). That is one small PMOS per high cell from VDD to its stack node, on while the low range
    is selected (off in power-down): 31 devices in dac_core and its layout, an off PMOS's leakage
    onto each stack node in the high range, and more supply current in the low range. Estimated from
    the cell: core_gain about 1.003 at ff_hot, low range. Not simulated on the core.
  - The low array's 135 nA at code 0 (not in core_gain) is its off source devices' own 4.37 nA each;
    a lift per bit, switched with the bit, should act alike (not run).
- Conclusion: the leakage is the devices' own. 99.98% of the 657 nA is channel current of devices
  at V_GS = 0 (16.8 nA a high cell, which is its 3.18/3.18 um source device alone at V_DS = 50 mV;
  4.37 nA a low unit), with 0.02 nA of junction, 0.13 nA of gate tunnelling and no GIDL to speak of;
  the kit's ff off current at 105 C, about 33 nA a square, sets it, and the stack gains a factor of
  two only. Nothing in steer or pdpark cures it. In dac_core, lifting the unselected high cells'
  stack nodes (a PMOS a cell, on in the low range) would take 1.97 of core_gain's 2.24 points off at
  a cost of about 1.2 uA of supply a channel at ff_hot; until then the model carries the offset per
  range.

## 48. Start-up candidate A: a proportional balance sensor with a seed into it (not kept)
- Design: bmref gets one more finger of MN2's geometry on MN2's source (the copy finger, a quarter
  of MN2's current, R shortened for its share); a PMOS copy of MP1 (MP1 / 3.6) against it at node
  ISU, whose diode takes the finger's excess over the copy; that excess mirrored 4 x into a
  stacked injector on VBP and 0.5 x into VBN; a switched seed (about 0.5-1 uA) into VBN and a
  quarter of it into ISU until MP1 carries a quarter of the seed. No logic.
- Figures (start bench, commit 47896f6 on a side branch, extracted core, 10 samples a corner): one
  pulse in all 40 events, 0.43-0.75 us to 1%, injector once landed 0.03-0.09% of I_REF at ff_hot;
  fall-back up to 23.4% at ss_cold (landing up to 1.23) and landing down to 0.450 at ff_hot on the
  ramp; 0 pulses and 1.80-2.07 us with the extra VBP load at ss_cold; ref_start 0.290 us at ss_cold,
  105 C (wakeup bench).
- Cause: the seed, a fixed current (0.8 x I_REF at ss_cold, 0.35 x at ff_hot), raised the stop point
  while it lasted and ended late at ss_cold; at ff_hot VBN (27 um² of gate, charged by MP2 alone)
  lagged VBP, so the finger read the NMOS side's demand low and the injection stopped early.
- Kept: the copy finger, the balance sensor, the stacked injector and the seed's switch (entry 50).

## 49. Start-up candidate B: a latched decision on the balance, two injection phases (not kept)
- Design: the same copy finger against PMOS copies of MP1 in bmref, an inverter and a latch with
  hysteresis (a second PMOS copy joined once landed); a strong phase of about 2 uA into VBP ended
  when a wide copy of MP1 outran a fixed sink, then a weak phase of 0.2-0.5 I_REF held until the
  decision said landed; VBN kicked while a copy of MN1 did not conduct.
- Figures (start bench, commit a9b0934 on a side branch, extracted core, 10 samples a corner): at
  ss_cold 2-3 pulses a ramp, landing 0.73-1.15, fall-back up to 14.8% (up to 46% in a variant with
  mirrored weak and sink currents); at ff_hot 0-8 pulses, landing 0.005-0.47; 1.72-1.92 us with
  each extra load; several benches stopped on 'timestep too small' where a least-L switch opened
  above a long limiter.
- Cause: the decision trips early where VBN lags (worst at ff_hot) and late where the comparator,
  fed by 10-20 nA of difference, is slow (ss_cold); over 30 samples the trip point I_n / I_p at
  the operating point spread with sigma 0.067 at ss_cold (1.02-1.28) and 0.036 at ff_hot, so a
  3-sigma margin puts the static landing near 0.6 before any delay.

## 50. Start-up C (kept): the balance sensor alone, injector gain 6, a quarter of VBN's gate
- Design: candidate A without the seed's share into the sensor (the seed only lifts VBN until MP1
  conducts), the excess mirrored 6 x into the injector, a PMOS copy of 5 um² (1.2u/4.2u), and MN1,
  MN2 and the copy finger at L 4 um and half the width (the same W/L), so that VBN carries a
  quarter of the gate it had at L 8 um and keeps up with VBP.
- Sweep (hand runs of the start deck on the case decks of entry 48's 10-sample runs, start-up and
  bmref swapped; four ss_cold and four ff_hot samples chosen for the worst landings and
  fall-backs; landing / fall-back over both events):
  | variant | ss_cold landing | ss_cold fall-back | ff_hot landing |
  |---|---|---|---|
  | A without the seed in the sensor, gain 4, L 8 | 0.49-0.87 | 0.1% | 0.03-0.51 |
  | same, gain 8 | 0.66-1.05 | 6.4% | 0.06-0.59 |
  | same, gain 12 | 0.78-1.20 | 20.1% | 0.09-0.65 |
  | gain 8, L 4 | 0.70-1.22 | 21.8% | 0.53-0.88 |
  | gain 8, L 4, copy 1.2u/4.6u | 0.72-1.30 | 29.9% | 0.64-1.00 |
  | gain 4, L 4, copy 1.2u/4.2u | 0.46-0.93 | 1.6% | 0.43-0.72 |
  | gain 6, L 4, copy 1.2u/4.2u (kept) | 0.57-1.08 | 9.8% | 0.498-0.82 |
  | gain 6, L 4, copy finger alone at L 8 | 0.96-1.15 | 16.2% | 0.27-0.64 |
  Every gain that lands the ff_hot samples at half of I_REF overshoots in one ss_cold sample
  (sample 7), whose copies put the trip near I_n / I_p = 1.03; the spread between samples at one
  corner (0.57 to 1.08) is the copies' mismatch (entry 49) and the sensor's 10-20 ns delay.
- Figures of the kept circuit: see the README's results (CI run) and signoff/pending.
- Fix: open for the fall-back in the samples whose copies trip late; the landing window [0.5, 1]
  holds the copies' 3-sigma spread only with copies several times larger than MP1 itself.

## 51. A start-up that leads with VBN and lets VBP follow (not kept)
- Design (hand runs, as entry 50): a kick into VBN while a copy of MN1 carried less than the copy
  finger over 1.2 (the NMOS side's balance alone), and an injector on VBP while MP1's copy carried
  less than 0.8 of a copy of MN1 (VBP following VBN).
- Figures: with the VBP follower at a gain of 0.5 the injector barely fired (10-100 nA: no pulse
  counted) and the ramps overshot 1.14-1.22 from the VBN seed; at a gain of 4 the reference
  overshot 1.2-1.96 x at ss_cold and ff_hot.
- Cause: the follower holds VBP to VBN, and nothing bounds VBN by the reference's own current once
  MP2 charges it too: the follower adds loop gain above the operating point.

## 52. The extra VBP load: the loop's own tail and a start from above
- Symptom: every candidate missed 1.5 us with 1 pF more on VBP (entries 48-50: 1.56-2.07 us at
  ss_cold and ff_hot); with the capacitor to VSS the ramp needs no injector at all (0 pulses).
- Cause: with 1 pF more the loop's tail constant is 240-400 ns (tau_ns of the start deck), so a
  landing at 0.6 still needs about 3.5 tau; with the capacitor to VSS, VBP stays near VSS while the
  supply ramps, the loop starts by itself at about 17 x I_REF and settles from above, which no
  injector shortens.
- Fix: open (signoff/pending, start_load rows). Reaching 1.5 us needs a landing near 0.85 within
  0.3 us, which the copies' mismatch rules out (entry 49), or a smaller tail constant (more gm on
  VBP for the same gate, or less wiring on VBP when it is drawn).

## 53. Start-up C on a weak-inversion pair lands 1.2-1.3 x high (DR3-4)
- Trial: bmref's pair swapped for one in weak inversion, MN1 10u/0.5u, MN2 eight and the copy
  finger two of its fingers, R 71 kOhm (one segment of 0.5u/138u), I_REF 0.82 uA; and the same at
  L 0.25 um, W halved (a quarter of the gate on VBN), I_REF 0.85 uA. Hand runs of the start deck
  at tt with no mismatch (`signoff sim signoff/viobiasdac.toml start --corner tt --samples 0 --at
  cvbps=0 --at cvbn=0` on a copy of commit fca7c98 with bmref swapped; extracted core).
- Figures, both events:
  | pair | pulses | landing | fall-back | t to 1% |
  |---|---|---|---|---|
  | strong (kept, MN1 0.25u/4u) | 1, 1 | 0.88-0.92 | 0.6% | 0.40-0.44 us |
  | weak, L 0.5 um | 1, 1 | 1.15-1.34 | 15-34% | 1.10-1.44 us |
  | weak, L 0.25 um | 1, 1 | 1.20-1.21 | 20-21% | 0.56-0.69 us |
- What holds: the sensor reads the PMOS side, so the injector ends and stays off with either pair
  (0.0005-0.0006% of I_REF once landed); the hang that the version 2 sensor had on a weak pair
  does not occur.
- What does not: the landing. The kick and the seed into VBN are sized for a pair whose current
  moves slowly with VBN; a weak pair's moves e-fold per 35-45 mV, so VBN runs ahead of VBP and the
  finger keeps demanding past the operating point (a reading of the waveforms' outcome, not a
  run that isolates it).
- Fix: open with the law pin: its pair, its tap and the kick's size are chosen together
  (signoff/pending, law).

## 54. The seed's PD edge drove a node to -6.8 V and held the start 40 ns
- Symptom: ref_start 0.259 us at ss_cold, 105 C (limit 0.25 us; the run of entry 53's table, its
  `signoff run signoff/viobiasdac.toml` on commit fca7c98); in that case's waveform VBN stayed at
  VSS for 40 ns after the PD edge, and the node between the seed's 10 um device and its switch fell
  to -6.8 V (-3.1 V below the VBN seed's pair).
- Cause: the seed devices were gated by PD on their 10 um gates. A falling PD forms a channel of
  12 fF, and the quasi-static model takes half of its charge from the drain, a node of well under
  1 fF between two off devices; nothing clamps a P+ node below VSS in the well. The seed then waits
  until its own 1 uA refills the node. It is a gate-oxide hazard too: 6.8 V across the seed
  switch's gate.
- Fix: the long devices' gates at VSS (always on), a minimum-length PD switch below each, then
  the W switch; the node under each long device now sits at VDD in PD and falls to its working
  point on release. The seed's current is unchanged. The same order with the PD switch above the
  long device (tried first) still sent the node below it to -7.6 V: a PMOS switch under it cannot
  clamp a node that falls below its gate.
- Figures (`signoff sim signoff/viobiasdac.toml wakeup pd supply startup`, extracted core, on a
  copy of commit fca7c98 with this start-up): ref_start 0.200 us at worst (ss_cold, 105 C), the
  cold wake 0.664 us at worst; seed nodes 0.11-1.08 V; pd_current 89.4 nA at ff_hot; supply
  19.02 uA at tt; startup_fast and startup_slow 1.000.

## 55. The injector's off current: 2.3 nA in one ff_hot sample (start_inj_off)
- Symptom: start_inj_off 0.130% of I_REF in ff_hot sample 20, both events (limit 0.1%), in the
  start bench on entry 54's circuit (`signoff sim signoff/viobiasdac.toml start`, 30 samples at
  ss_cold and ff_hot, extracted core); the other 59 samples 0.00-0.09%.
- Cause: the injector's two-device stack at V_GS = 11 mV (the dead zone's floor) leaks 0.98 nA
  at ff, 105 C with no mismatch (a DC deck of the stack alone), and this sample's draw of the
  minimum-length upper device leaks 2.3 nA; the seed switches leak 0.4 nA each, elsewhere.
- Tried: a stack of three (one more 0.3u/0.13u device in the injector and in its diode): 0.31 nA
  without mismatch, start_inj_off 0.029% at worst; but with the extra gate on y the ff_hot
  ramp landed at 0.42 and fired twice in 2 of 30 samples (same bench and seeds; the two extra
  devices shift every sample's draws, so the samples are not the same circuits). Not kept:
  one pulse an event is the start-up's first requirement, and an off current of 0.13% moves
  I_REF by 0.13%.
- Fix: open (signoff/pending, start_inj_off).

## 56. One dnl run in 180 stopped on the time step at the firing
- Symptom: `signoff run signoff/viobiasdac.toml` on commit fca7c98: the dnl bench at tt, low
  range, sample 18 stopped on 'timestep too small' at 0.58 us (node rga, channel A's range pin),
  during the start-up's firing after the PD release; the row reads not measured.
- Cause: the deck's 50 ns step limit lets the step grow into the injector's edge; the same
  sample ran through with 40, 20 or 10 ns, or with a 10 ns print step (hand runs of its case deck,
  about 30 s each).
- Fix: a 20 ns step limit (about 5% more time a run). `signoff sim signoff/viobiasdac.toml dnl` on
  the same circuit: all 182 runs gave a figure, dnl 0.310 LSB at worst (ss_cold, high range,
  sample 21).

## 57. The output overshot 1.48 x at a wake: the injector's tail (overshoot_samples)
- Symptom: overshoot_samples 1.481 at ff_hot, -40 C, sample 27, 4 of 60 values over 1.2 (limit
  1.2; version 2 had 1.124), in the CI run of commit e583b01 (`bash .ci/run` on a fresh clone,
  extracted core); the same bench at ss_cold, -40 C gave 1.352 (sample 27; `signoff sim
  signoff/viobiasdac.toml overshoot --corner ss_cold` on that commit).
- Cause (waveforms of the case decks, VBP, VBN, ISU, y and each start-up device's current): the
  sensor lets go (ISU back near VDD) while y still sits at 0.4-0.5 V; y then falls only through
  its own diode's subthreshold current, and the injector, the diode's copy in weak inversion,
  follows it at up to 13 x in this draw (its 0.3u/0.13u device's threshold), so 0.2-0.5 x I_REF
  keeps flowing for 70-100 ns and drags VBP 40-60 mV past its point. The dead zone's sink that
  should end it comes from W's pull-down chain, 40 um of channel, 70 ns after W rises.
- Tried (hand runs of eight case decks of that CI run with the start-up swapped: start bench
  ss_cold samples 27, 26, 20 and ff_hot samples 8, 27, 20; overshoot bench ff_hot, -40 C,
  samples 27, 26; landing of the ramp and release; the samples with an added device keep the
  start-up's own draws, not the later blocks'):
  | variant | ss_cold 27 landing | ff_hot 8 landing, pulses | ff_hot 27 landing | overshoot 27 / 26 |
  |---|---|---|---|---|
  | e583b01 (CI run) | 1.71 / 1.73 | 0.498 / 0.576, 1 | 0.819 / 1.21 | 1.48 / 1.23 |
  | ISU's gates at a quarter of the area | 1.25 / 1.74 | 0.42 / 0.49, 2 on the ramp | 0.59 / 1.14 | 1.40 / 1.17 |
  | a copy of MP1 at 0.15 into the dead zone | 1.86 / 1.84 | 0.40 / 0.49, 1 | 0.37 / 0.91 | 1.11 / 1.04 |
  | same, its own diode and sink | 1.85 / 1.83 | 0.40 / 0.48, 1 | 0.36 / 0.89 | 1.10 / 1.04 |
  | same with injector gain 4, or the VBN seed at 0.15u, or a quarter of the kick | 1.63-1.78 | 0.35-0.38, 2 on the ramp | 0.33-0.37 | 1.06-1.10 |
  | both: ISU's gates smaller and the copy at 0.15 | 0.56 / 2.05 | 0.36 / 0.42, 2 on the ramp | 0.34 / 0.84 | 1.09 / 1.03 |
  | a copy of MP1 at 0.075, the chain at 20 um (kept) | 1.98 / 1.90 | 0.456 / 0.525, 1 | 0.49 / 1.01 | 1.14 / 1.06 |
  With the sink the pulse ends at the reference's peak, so the landing reads higher at ss_cold
  though the peak is lower (sample 27: 1.98 against a peak of 2.23 in the CI run's circuit, whose
  tail ended the count at 1.71 after the peak). Every sink that ends the tail also shortens the
  ff_hot pulses, which end in a slow taper: the landing there falls with it.
- Fix: a copy of MP1 at 1/13 (0.15u/2u) into the dead zone's diode, so that the sink on y is there
  as soon as MP1 conducts; W's pull-down chain at 20 um, which halves its current and keeps the
  supply. Figures (`signoff sim signoff/viobiasdac.toml overshoot --corner ss_cold,ff_hot` and
  `signoff sim signoff/viobiasdac.toml start wakeup supply pd startup` on a copy of commit
  e583b01 with this start-up, extracted core): overshoot_samples 1.146 at worst (ff_hot, -40 C,
  sample 27; 1.138 at ss_cold, -40 C, sample 27); start_pulses 1 in all 120 events; start_time 0.744 us; wakeup
  0.718 us; supply 19.04 uA at tt; pd 89.5 nA; ref_start 0.203 us; start_landing 0.456 (5 of
  120 under 0.5) and start_fallback 98.3% (24 of 120 over 5%) stay open (signoff/pending).

## 58. The dnl bench's code sweep restarts from zero at almost every code (ci_run_seconds)
- Symptom: the CI run of commit 81edb16 took 15,296 run-seconds against a budget of 13,000; the
  dnl bench is 6807 of them (182 runs), and its 32-point code sweep 44 of a run's 54 s.
- Cause: at ss_cold, 31 of the 32 sweep points fail to converge from the point before and restart
  dynamic gmin stepping from zero (the deck's log prints it each time), about 1.4 s a point; one
  bit changes a step (Gray order), so the step is already the smallest a code sweep can take.
- Tried (one case deck of `signoff sim signoff/viobiasdac.toml dnl --corner ss_cold --samples 2`
  on commit 0442f08, low range, sample 1, changed by hand; CPU seconds of one ngspice run beside
  eight others, so only the ratios count):
  | variant | points that restart | CPU s | dnl A / B (LSB) |
  |---|---|---|---|
  | the deck as it is | 31 of 32 | 54.0 | 0.11375 / 0.06348 |
  | itl2 = 500 | 28 of 32 | 94.8 | 0.11375 / 0.06348 |
  | drivers that ramp one bit linearly, sweep in quarter codes | 25 of 125 | 65.9 | 0.11375 / 0.06348 |
  | same, half codes | 25 of 63 | 64.4 | 0.11375 / 0.06348 |
  | rshunt = 1e12 | 25 of 32 | 56.3 | 0.11374 / 0.06348 |
  | rshunt = 1e9 | 9 of 32 | 42.6 | 0.10794 / 0.06634 |
  | gminfactor = 100 | 30 of 32 | 74.0 | 0.11375 / 0.06348 |
  | source stepping alone (gminsteps = 0) | all | 151.5 | no figure: the sweep lost a code |
  Newton does not reach the next point even a quarter of a bit away, so the step is not the
  cause; the one variant that saves time, a 1 GOhm shunt on every node, moves channel A's figure
  by 5%, and is not taken.
- Not fixed: ci_run_seconds stays on signoff/pending; the dnl bench's samples are the locked
  row's and are not cut.

## 59. Two dnl runs on the schematic core gave no figure (make characterise)
- Symptom: `make characterise` on commit 0442f08 (circuit of 81edb16): the dnl bench on the
  schematic core, with no mismatch, printed no DNL at ss_cold and at ff_hot, both in the low range
  (range_hi = 0); every other run of the target gave its figures. The extracted core's runs, and
  all 182 of the CI run's, gave theirs.
- Cause, ss_cold: ngspice stopped 20 ns into the transient on 'timestep too small' at MN2's drain,
  which sits between two off devices while PD holds (bmref leaves it there on purpose); with the
  operating point in PD (hand run, the op's PD held at VDD) it stops at the same time, while a
  transient that starts from the running state and ramps PD in 10 ns runs through (dnl 0.0016 /
  0.0026 LSB).
- Cause, ff_hot: the deck's own check that the transient's I_REF (mean over 7.5-8 us) is within
  0.1% of every sweep point's read 0.1007%. A hand run of the same deck, printing I_REF over time:
  it wanders within 1.708-1.717 uA between 1 and 3 us after the wake on this netlist, while the
  injector stays at 0.84 nA; the PD interval before the wake took 5,100 time steps for 0.5 us of a
  static state (13 min a run, 22 s on the extracted core).
- Not fixed: the DNL is the code sweep's, and the check is the deck's guard that the sweep found
  the running state; it is kept at 0.1%. The datasheet's per-corner table prints "no figure" for
  those two cells and quotes each run's reason; the extracted core's figures stand beside them.
- Since the deck's transient runs on Sparse with a 10 ns step (entry 63), `make characterise` on
  commit 1330acd gave both runs' figures (DNL 0.0016 LSB at ss_cold, 0.0056 at ff_hot, low range).

## 60. The pd bench stopped once pdpark was drawn
- Symptom: with pdpark's layout key in signoff/viobiasdac.toml, `signoff sim
  signoff/viobiasdac.toml pd --corner tt,ff_hot` gave no figure: the vector
  @n.xip2.xip.xpark.xpkbp.nsg13_lv_pmos[ids] did not exist.
- Cause: the bench printed the VBP park device's current among the power-down contributors, by its
  schematic name; extraction renumbers a drawn block's devices.
- Fix: that contributor is dropped (the pin current, the row's figure, is unchanged in kind);
  pd_current 89.4 nA at ff_hot with pdpark extracted (same command).

## 61. steer drawn 5.5 um taller than its core
- Symptom: layout/steer.py's first clean drawing is 36.5 x 41.5 um; the floorplan gives each steer
  40 x 36 um beside its core (36.1 um high).
- Cause: each short NMOS gate must be contacted above its own drain's track, so a bit row's channel
  needs 6 Metal2 tracks and the range row's 9, whatever the device order (a search over orders and
  places for the fewest tracks found no better); five bit rows at 6.55 um and the range row at
  8.05 um make 41.5 um.
- Not fixed yet: the range row (19.5 um long) split in two beside the diodes, or its channel on
  Metal3, would recover most of it; the top's floorplan and the estimates between blocks take the
  drawn size when the top is drawn. DRC, LVS and the block's row pass as drawn.

## 62. Three gate nets rested off both rails with both channels asleep (gates_parked)
- Symptom: the pd bench's operating point with both PD at 1 (row gates_parked, commit 9317b05,
  `signoff sim signoff/viobiasdac.toml pd --corner tt,ss_cold,ff_hot`; dac_core, steer and pdpark
  extracted): 3 of the IP's 108 gate nets more than 2% of VDD from a rail, ISU at 0.887 / 0.864 /
  0.896 x VDD and biasgen's vca, vcb at 0.826 / 0.784 / 0.828 x VDD (tt / ss_cold / ff_hot). No
  bench had read a gate net in power-down: the pd bench read the supply pin, legs_parked the legs'
  drains.
- Cause: each is a diode-connected PMOS (Xmdx on ISU; Xmda, Xmdb on vca, vcb) whose only other
  device is off in power-down (the copy finger Xmnc; Xmsa, Xmsb with VBN parked), so the node rests
  where the diode's subthreshold current meets that device's leakage. No switch on PD_REF or its
  complement reached them.
- Fix: a PMOS of 0.15/0.5 um on PD_REF's complement from VDD to each (Xmpi in startup; Xqa, Xqb in
  biasgen). Same command: 0 nets; the farthest gate 0.016 / 0.22 / 0.16% of VDD from its rail (the
  seed's sn and the dead zone's wz). At tt, ss_cold and ff_hot each at 1.08 and 1.32 V and at -40
  and 105 C (`--at vdd=1.08,1.32 --at temp=-40,105`), and at the six crossings (`signoff sim
  crossings/crossings.toml pd`): 0 nets, at most 0.40% (wz at ss, -40 C, 1.32 V).
- pd_current at ff_hot fell from 88.8 to 66.5 nA: the two diodes' own 2.8 nA each stops, each leg
  leaks 1.4 nA in place of 3.0 nA with its cascode's gate at VDD, and the sensor's two mirrors
  (Xmsx, Xmkx) no longer conduct below their threshold.
- The other rows, `signoff sim signoff/viobiasdac.toml start wakeup overshoot pd supply` (each row
  at its own corners and samples, as in CI) on 9317b05 and on the fix: wakeup 0.718 to 0.722 us,
  ref_start 0.201 to 0.208 us, cascode_lead -0.0025 to -0.0026 us (4% worse), supply_current 19.04
  uA and start_load_time 1.782 us unchanged. The sampled rows moved more: start_landing 0.456 to
  0.468, start_fallback 98.2% to 52.6%, start_inj_off 0.120% to 0.093% (met), overshoot_samples
  1.133 to 1.052. A control with the three parks' gates tied to VDD (the same devices, never on)
  gave 0.459, 52.6%, 0.093% and 1.053: the mismatch draw follows the netlist's devices, and three
  more devices move it; the parks themselves move those figures by under 0.01.

## 63. With the gate parks the dnl deck's transient took ten times as long (ci_run_seconds)
- Symptom: `bash .ci/run` on a fresh clone of commit 7f25a27 (the parks of entry 62): the dnl
  bench's runs at tt took 389 s each (60 runs), against 37 s on the circuit before; the run was
  stopped there, since the 182 runs would have taken hours.
- Cause: the deck's `.option klu`. One such run by hand (tt, sample 1): its first 1.5 us of
  transient took 13,606 Newton iterations for 439 time points with KLU, 774 for 223 with Sparse;
  with only ISU's park 3.6 s, with only the cascode gates' parks 10 s, with all three 48 s. KLU
  flags a singular matrix at the PSP models' inner nodes in every run, with and without the
  parks; a numerical artefact, as in entry 38, not the circuit: the figures agree within 1e-6 LSB.
- Fix: the transient runs on Sparse and the deck switches to KLU for the code sweep alone, where it
  still saves a fifth. `signoff sim signoff/viobiasdac.toml dnl --corner tt,ss_cold,ff_hot
  --samples 0`: 159 s for the six runs, against 165 s on 9317b05 with KLU throughout and 201 s on
  Sparse throughout; with 6 samples at each corner (42 runs, -j 8) 29 s a run on average, ss_cold
  the longest at 57 s.
- Then: `bash .ci/run` on a fresh clone of commit 1ab6ce3 ended SIGNOFF FAIL on one dnl run of
  180 (ss_cold, high range, sample 29): 'timestep too small' 98 ns after the release, on Sparse at
  the 20 ns step limit. The same deck by hand with a 10 ns limit runs through (51 s; 57 s at 5 ns),
  and at tt it costs 2 s more a run (20 s against 18 s, sample 1). The deck's limit is now 10 ns.

## 64. With the gate parks the wakeup deck stopped at the first start (make characterise)
- Symptom: `make characterise` in the clone of the CI run of b548644: the wakeup bench on the
  schematic core at ss_cold, low range, -40 C gave no figure: 'timestep too small' at 0.596 us,
  96 ns after the first release from the sleeping operating point. The other 35 runs of that bench
  on either netlist, and all of CI's on the extracted one, ran through.
- Cause: the injector fires later from a start with ISU parked at VDD (the release also kicks ISU,
  VBP and vca about 20 mV above VDD through the parks' gates), and its firing, as in the dnl deck
  (entry 63), needs a shorter step than 20 ns. The same deck without the three parks runs through;
  with a 10 ns limit it does (hand runs of that case).
- Fix: the deck's step limit is 10 ns. `signoff sim signoff/viobiasdac.toml wakeup` (extracted)
  and with `--schematic`: every run gives its figures; extracted, wakeup 0.724 us and cascode_lead
  -0.0023 us (-0.0026 us at 20 ns: the row's figure moves by 0.3 ns with the step alone);
  36.5 s a run against 21.4 s.
