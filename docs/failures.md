# Design failures met, and their fixes

Each entry: what was seen, why, what changed. Runs named here are the schematic runs of the
spice/ blocks with the kit's models at the named corner (ss = ss, -40 C, 1.08 V, wcs passives;
ff = ff, 105 C, 1.32 V, bcs passives; tt = tt, 27 C, 1.2 V), made while sizing, before the benches
existed, with a throwaway deck of the same form as benches/wakeup.sp.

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
- Fix: one dc sweep of a bench source through the 32 codes in Gray order (entry 9), with
  `noopiter` so that a failed point skips the direct try, and KLU. A run now takes 8.6-10.6 s at
  tt and 6.7 s at ff_hot (was 11.8 s), with every figure within 1.3e-4 LSB of the op bench at tt,
  ss_cold and ff_hot, two samples each, both ranges. At ss_cold it is no cheaper (22 s; entry 10).
  The bit-swap fault now reruns the two-run project row dnl_typical in place of the 180-run dnl row.

## 6. The start-up injector peaks below its budget (all corners)
- Symptom: the startup bench (the CI run's `signoff run`, schematic) prints the injector's peak at
  2.4-4.0 x the final I_REF (inject_peak_ramp_iref, inject_peak_pd_iref) at tt, ss_cold and
  ff_hot, against the architecture's budget of at least 10 x until the loop holds.
- Cause: the sensor MSN starts to pull S, the injector's gate, down as soon as VBN rises, so the
  injector weakens while the loop is still taking over; its peak is set by MPU against MSN, not by
  the injector's size.
- Fix: none yet. The start-up rows and wake-up hold at every corner and the injector ends fully
  off; the budget stays open in docs/review.md.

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
- Fix: none yet. fs_typical, range_ratio, dnl and compliance hold; the margins stay open in
  docs/review.md.

## 9. A code sweep in binary order needs gmin stepping at nearly every point (dnl bench)
- Symptom: a dc sweep of the code 0..31 in binary order (tt, sample 1) fell back to gmin stepping
  at 27 of 32 points and took as long as 32 ops; smaller steps (a quarter or an eighth of a code,
  the drivers ramping) fell back more often.
- Cause: in a dc sweep, a point whose Newton iteration from the point before fails restarts gmin
  stepping from zero. Newton fails when cells switch: with dac_core replaced by resistors (a
  throwaway deck) all 32 points converged directly in 515 iterations in all; a sweep of the supply
  by 1 mV steps converges directly with dac_core in place.
- Fix: Gray order, one bit a step, 15-18 fallbacks at tt and ff_hot. The zero-state check of
  I_REF at every code stays, since each fallback starts from zero.

## 10. At ss_cold the Gray-order sweep still falls back at every point
- Symptom: 30-32 of 32 points need gmin stepping at ss_cold (-40 C), so a dnl run there takes
  22 s, as with 32 ops.
- Cause: at -40 C an off cell's X node carries femtoamperes; Newton from the point before does
  not converge when a cell turns on or off (steps of 10 mV of the code converge).
- Fix: none yet; 60 of the dnl row's 180 runs are at ss_cold.

