# viobiasdac

viobiasdac is a 5-bit, two-range bias-current DAC for IHP SG13G2 (sg13_lv MOS, 1.08-1.32 V,
-40 to 105 C). It sinks code x LSB from the diode of the analog block it biases: 0.5 uA per LSB
(15.5 uA full scale) in the low range and 4 uA per LSB (124 uA) in the high range. It sleeps with
the blocks it biases: in power-down every gate line is parked at a rail and the IP draws leakage
only; when power-down is released its self-biased constant-gm reference starts by itself and the
output settles to 1% of its final current within 3 us. This version is the first whole circuit on
transistors (hand-written SPICE, schematic only); nothing is drawn yet.

## Block diagram

```
          PD ──▶ pdpark: PD buffer (PDB); parks VBP at VDD, VBN VCAS GL GH VCL VCH at VSS
                    │ PDB
 ┌─────────┐ VBN ┌──▼───────────┐ VBP ┌─────────────┐  IM   ┌──────────────┐ GL GH, GL4..0 GH4..0 ┌────────────────┐
 │ startup │◀────┤ bmref        ├────▶│ biasgen     ├──────▶│ steer        ├─────────────────────▶│ dac_core       │
 │ sensor, ├────▶│ MN1, MN2=4x, │     │ IM 8 uA,    │ VCAS  │ D4..D0 RANGE │      VCL VCH         │ low array 31u  ├──▶ IOUT
 │ injector│ inj │ R, MP1, MP2  │     │ IC 3 uA,    ├──────▶│ PD           ├─────────────────────▶│ high array 31u │
 └─────────┘     └──────────────┘     │ VCAS stack  │       └──────────────┘                      │ two masters    │
                                      └─────────────┘                                             └────────────────┘
```

- bmref (spice/bmref.sp): delta-Vov beta multiplier, MN2 = 4 x MN1 with a 10-segment rppd
  resistor (148.7 kOhm at tt) in its source; I_REF = 0.99 uA at tt (both from the gmr bench of
  the CI run, see Results; schematic) and, in the square law, gm(MN1) = 1/R, so the currents
  follow constant gm (gm_tracking 0.94-1.10 over all corners, same run).
- startup (spice/startup.sp): an injector that drives VBN while VBN is below a sensor's threshold,
  then sits with its gate at VSS (fully off); nothing conducts in power-down.
- biasgen (spice/biasgen.sp): PMOS legs from VBP: IM (8 I_REF) for the selected master, IC
  (3 I_REF) into a two-diode stack that makes the low-voltage cascode bias VCAS.
- steer (spice/steer.sp, typed out by spice/gen_steer.py): input logic; IM onto GL or GH, VCAS onto
  VCL or VCH (the unselected pair parked); each bit's source-gate line joined to its master's gate
  line through a transmission gate, or parked.
- pdpark (spice/pdpark.sp): the power-down buffer and the parks.
- dac_core (spice/dac_core.sp, typed out by spice/gen_dac_core.py): two binary-weighted arrays of
  31 wide-swing cascode cells each, of equal gate area (low unit 1.12/9 um, high unit 3.18/3.18 um,
  10.1 um² each), with masters of 16 low units and 2 high units. Every cell is its own instance.
- viobiasdac (spice/viobiasdac.sp): the top level.

The sizes and leg currents (in units of I_REF) in the diagram and the list are the design's own;
no figure there is measured unless it names its run.

## Results

Every figure below is from the schematic (with junction areas and estimated wire loads), from the
`signoff run signoff/viobiasdac.toml` that `make test` makes on this commit (run by `bash .ci/run`
on a fresh clone; "the CI run" elsewhere in this file and in docs/). Its verdict
is SIGNOFF OPEN: every gating row below is met except model_agreement, which has no figure yet
(signoff/pending); the two stretch rows are missed and gate nothing. Corners: tt (tt, 1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs
passives), ff_hot (ff, 1.32 V, 105 C, bcs passives); the wakeup and gm-tracking rows run each
corner at -40, 27 and 105 C.

| row | limit | worst | where | source | state |
|---|---|---|---|---|---|
| wakeup (to 1%, full scale) | <= 3 us | 1.548 us | ss_cold, low range, 105 C | schematic | met |
| wakeup_1us (stretch) | <= 1 us | 1.548 us | ss_cold, low range, 105 C | schematic | missed (stretch, gates nothing) |
| dnl (30 samples, both ranges) | <= 0.5 LSB | 0.226 LSB | ss_cold, low range, sample 4 | schematic | met |
| gm_tracking | 0.85-1.15 | 1.102 | ff_hot, low range, 105 C | schematic | met |
| compliance (high range) | <= 2 % | 0.962 % | ss_cold | schematic | met |
| supply_current | <= 20 uA | 13.46 uA | tt | schematic | met |
| pd_current | <= 300 nA | 32.6 nA | ff_hot | schematic | met |
| model_agreement | <= 2 % | none | | | open: no model yet |
| fs_supply (stretch) | <= 3 % | 8.04 % | ss_cold | schematic | missed (stretch, gates nothing) |
| fs_typical | 0.97-1.03 | 0.998 | tt (15.47 uA, 123.8 uA) | schematic | met |
| range_ratio | 7.76-8.24 | 7.869 | ff_hot | schematic | met |
| startup_fast (10 ns ramp) | 0.99-1.01 | 1.000 | all | schematic | met |
| startup_slow (100 us ramp) | 0.99-1.01 | 1.000 | all | schematic | met |
| ref_loop (peak loop gain) | <= 0.9 | 0.616 | ff_hot | schematic | met |
| gmr_typical (project, DR-9) | 0.995-1.005 | 1.000 | tt | schematic | met |
| wakeup_overshoot (project, DR-2) | <= 1.2 x final | 1.00 | all | schematic | met |
| cascode_lead (project, DR-2) | >= 0 us | 0.024 us | ff_hot, high range, 105 C | schematic | met |

Other figures of the same run: full scale 9.42 / 75.4 uA at ss_cold and 27.2 / 213.9 uA at ff_hot
(the current follows constant gm away from typical); code-0 current 0.68 uA (0.77 LSB) in the low
range at ff_hot, over its budget of 0.2 LSB (docs/review.md, DR-4); I_REF 0.99 uA at tt.

What is not built yet, and every row not met, is in signoff/pending, which `make test` prints.
The design review's findings and what shows each fixed are in docs/review.md; design failures met
on the way, in docs/failures.md.

## Pins

`.subckt viobiasdac VDD VSS IOUT D4 D3 D2 D1 D0 RANGE PD`

| pin | kind | meaning |
|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V; VSS is the substrate |
| IOUT | analog out | sinks code x LSB from the load (a diode-connected PMOS); 0.96% change from 0.7 V down to 0.35 V in the high range at ss_cold (compliance row of the CI run, schematic; limit 2%) |
| D4..D0 | static CMOS in | code, D4 the MSB |
| RANGE | static CMOS in | 0: LSB 0.5 uA (full scale 15.5 uA); 1: LSB 4 uA (124 uA) |
| PD | static CMOS in | 1: power-down, every gate line parked at a rail, IOUT open; 0: on |

Inputs out of range. PD must be driven to a rail: a floating or mid-rail PD leaves the parks and
the power-down switch half on, so the lines are undefined. With PD = 1, every line is parked
whatever D4..D0 and RANGE do, even floating or mid-rail, because each steering gate is a NOR with
PD (its output is 0 with PD = 1) and the parks take their gate from PD alone; only the input
inverters of a mid-rail pin draw current. A hand run (a throwaway deck, not a bench of the
project; schematic) with PD = 1 and D4..D0 and RANGE at half the supply found every gate and
cascode line within 2 uV of VSS and VBP at VDD, with 16.9 uA at tt and 38 uA at ff_hot drawn by
those inverters (against under 1 nA and 33 nA with rail inputs). With PD = 0 a mid-rail code or
range pin is outside the IP's use and was not simulated: drive every pin to a rail.

## Commands

- `make sim`: every bench once at the typical corner (`signoff sim signoff/viobiasdac.toml BENCH
  --corner tt` for each bench), printing its figures and rows. Not a sign-off.
- `make test`: what CI runs (`bash .ci/run` calls it): `signoff run` whole on every configuration
  in signoff/, then prints signoff/pending.

The project needs the sign-off command `signoff` (on this machine's PATH), with ngspice 45 and
the IHP SG13G2 kit under $PDK_ROOT. The last line of `signoff run` is the verdict: only SIGNOFF
PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending.

## CI time

The table is from `bash .ci/run` on a fresh clone of the commit before the dnl bench changed
(its `make test`, empty HOME, 8 cores; runs of one check go in parallel; seconds are each run's own
wall time under that load; run-seconds are their sum). That run took 33.2 min: inside CI's
120 min, over its 30 min aim, most of it the dnl bench twice, once for the row and once under
the bit3_on_gl2 fault.

Since then the dnl bench takes its 32 codes from one dc sweep in Gray order in place of 32
operating points, and the fault reruns the two-run project row dnl_typical in place of the
180-run dnl row. Hand runs (`signoff sim ... dnl --samples 0`, -j 1, the machine shared): 8.6-10.6 s
a run at tt (was 17.3-21.3 s), 6.7 s at ff_hot (was 11.8 s), 22 s at ss_cold (unchanged: there
every sweep point still needs gmin stepping). `signoff run signoff/viobiasdac.toml --only faults`
on a clone of this commit (-j 1, the machine shared) caught both faults: bit3_on_gl2 by
dnl_typical (16.0 LSB at code 8, low range) in 2 runs of 16 s, ref_segment_missing by fs_typical;
the check took 47.6 min, nearly all of it the clean run of every row that the faults are judged
against. In that clean run the dnl row's 180 runs averaged 16 s at tt and ff_hot and 45 s at
ss_cold, and its worst figure is unchanged, 0.2263 LSB (ss_cold, low range, sample 4). The whole
CI run has not been repeated.

| row (bench) | runs | seconds a run (mean) | run-seconds |
|---|---|---|---|
| wakeup, wakeup_1us, wakeup_overshoot, cascode_lead (wakeup) | 18 | 13 | 233 |
| dnl (dnl) | 180 | 31 | 5500 |
| gm_tracking, gmr_typical (gmr) | 20 | 4.1 | 83 |
| compliance (compliance) | 1 | 5.5 | 5 |
| supply_current (supply) | 1 | 22 | 22 |
| pd_current (pd) | 1 | 4.8 | 5 |
| fs_typical, range_ratio (dc) | 3 | 19 | 56 |
| startup_fast, startup_slow (startup) | 6 | 29 | 174 |
| ref_loop (loopgain) | 3 | 12 | 36 |
| fs_supply (supply_sens) | 3 | 21 | 64 |
| spec check in all (wall) | | | 780 |
| fault ref_segment_missing (fs_typical, dc) | 1 | 17 | 17 (wall 17) |
| fault bit3_on_gl2 (dnl) | 180 | 27 | 4798 (wall 1207) |
| `make test` in all (wall) | | | 1990 |

## Layout of the repository

spice/ the blocks; benches/ the ngspice decks; signoff/ the configuration, the locked limits'
copy and the pending list; tests/faults/ the planted faults (patches); docs/ the review table and
the design failures.
