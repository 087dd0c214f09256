# viobiasdac datasheet

viobiasdac is a two-channel, 5-bit, two-range bias-current sink for IHP SG13G2 (sg13_lv MOS only).
Each channel, A and B, sinks its own code x LSB from the diode-connected device of the analog block
it biases: 0.5 uA per LSB in the low range and 4 uA in the high range at typical, following
constant gm away from typical. Both channels share one self-biased reference. A channel sleeps
with the block it biases; when both sleep the reference stops and the IP draws leakage only.

- Reference: a self-biased delta-Vov beta multiplier with a kit rppd resistor, so the LSB tracks
  1/R and the biased block's gm stays constant over process and temperature. It runs while either
  channel is awake.
- Start-up: a sensor compares the loop's PMOS-side current with its NMOS side and, while the
  loop carries too little, an injector pulls VBP down; it fires once at a supply ramp or a wake
  and is held off once the loop runs. Its figures under mismatch are below.
- Per channel: a cascoded PMOS leg of 8 I_REF from the reference, which flows while the
  reference runs, into the selected range's master; two binary-weighted arrays of 31 cascoded
  unit cells, one per range, with their own masters. Each master makes its own cascode bias from
  its own current through a diode-connected NMOS in weak inversion. Code switches act on the
  source-device gates; the unselected array's cascode line is parked.
- Cold and warm wake: releasing a channel while both slept starts the reference (a cold wake);
  releasing it while the other runs is a code step on a running master (a warm wake).
- Power-down: a sleeping channel parks its bit lines; with both asleep every gate line is parked
  at a rail.
- dac_core (both arrays and masters) and steer are drawn and instanced once per channel, pdpark
  once; every extracted figure below simulates the three as extracted from their layouts (wiring
  capacitance). bmref, startup and biasgen are schematics with junction areas and estimated wire
  loads (the README's floorplan) in both columns.

## Pins

`.subckt viobiasdac VDD VSS IOUT_A D4_A D3_A D2_A D1_A D0_A RANGE_A PD_A IOUT_B D4_B D3_B D2_B D1_B D0_B RANGE_B PD_B`

| pin | kind | meaning |
|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V; VSS is the substrate |
| IOUT_A, IOUT_B | analog, sinks | each into its own load's diode; output node 0.35 V to 0.7 V |
| D4_x..D0_x | static CMOS in | channel x's code, D4 the MSB |
| RANGE_x | static CMOS in | 0: low range (LSB 0.5 uA at tt); 1: high range (4 uA) |
| PD_x | static CMOS in | 1: channel x asleep (its code forced to 0, IOUT_x off); both 1: the reference stops and every line is parked; 0: on |

Drive every input to a rail. A sleeping channel's lines stay parked whatever its other inputs do.
The channels are independent: each has its own code, range and power-down.

## Operating range and conditions

| item | range |
|---|---|
| supply VDD | 1.08-1.32 V |
| temperature | -40 to 105 C |
| devices | sg13_lv_nmos, sg13_lv_pmos, rppd (kit) |
| load on each IOUT in every bench | diode-connected sg13_lv_pmos, L = 1 um, W = 8 um (low range) or 64 um in 8 fingers (high), 2 pF to VSS, fed from its own source at VDD |

Corners: tt (tt models, 1.2 V, 27 C, typical passives); ss_cold (ss, 1.08 V, -40 C, wcs resistor
and capacitor); ff_hot (ff, 1.32 V, 105 C, bcs passives). Wake-up and gm tracking are also run at
-40, 27 and 105 C at each corner's process and supply.

## Sources of the figures

Every table names which of these made it. Extracted: dac_core, steer and pdpark extracted from
their layouts (wiring capacitance), the other three blocks as schematics with junction areas and
the floorplan's wire-load estimates. Schematic: all six blocks as schematics; the drawn blocks'
schematics carry no estimate of their own wiring, so it shows in the extracted column only. No figure in this file comes from the model unless it
says so.

<!-- generated: sources (docs/datasheet.py) -->
- characterisation: `make characterise` at commit 1330acd (2026-12-27)
- CI run: `signoff run` in `make test` of a clone at commit 1330acd (2026-12-27), with uncommitted changes
<!-- end: sources -->

`make characterise` runs every bench once at each corner with `signoff sim`, on both netlists, with
no mismatch; `make datasheet CIRUN=...` (docs/datasheet.py) reads those runs, the CI run's mismatch
samples and area, and the model constants, and writes the tables marked as generated and the
plots datasheet_*.png. Both ran in the clone that CI ran in.

Most benches run both channels in one simulation. Where a bench puts A in one range and B in the
other (dc, dnl, gmr, wakeup, startup, the model bench), each channel's figure in a range is taken
from the run that put it there; "A / B" in a cell gives both channels.

## Results per corner

Figures of `make characterise` (no mismatch). Each bench runs here at all three corners, also
where the specification holds its row at one: compliance is bounded at ss_cold (2%). A cell holds
one number where A and B read the same to the digits shown, else A / B. The code-0 current at
ff_hot is the off cells' leakage at 105 C; the model carries it as its offset. The supply_sens and
start benches have A in the low range and B in the high range.

<!-- generated: per_corner (docs/datasheet.py) -->
| figure | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted |
|---|---|---|---|---|---|---|
| full scale, low range (uA) | 15.6 | 15.6 | 9.32 | 9.32 | 27.5 | 27.5 |
| full scale, high range (uA) | 124 | 124 | 74.5 | 74.5 | 215 | 215 |
| LSB, low range (nA, end points) | 501 | 501 | 301 | 301 | 864 | 864 |
| LSB, high range (nA, end points) | 4012 | 4012 | 2404 | 2404 | 6915 | 6915 |
| range ratio | 8 | 8 | 8 | 8 | 7.84 | 7.84 |
| code-0 current, low range (nA) | 13.6 | 13.8 | 0.493 | 0.891 | 679 | 679 |
| code-0 current, high range (nA) | 21.2 | 21.3 | 0.941 | 1.36 | 970 | 970 |
| code-0 current, low range (LSB) | 0.0271 | 0.0276 | 0.00164 | 0.00297 | 0.766 | 0.766 |
| code-0 current, high range (LSB) | 0.00528 | 0.00532 | 0.000391 | 0.000565 | 0.14 | 0.14 |
| worst abs DNL, low range, no mismatch (LSB) | 0.00132 | 0.00134 | 0.00162 | 0.00162 | 0.00564 / 0.00562 | 0.00563 / 0.00565 |
| worst abs DNL, high range, no mismatch (LSB) | 0.00273 | 0.00273 | 0.00263 | 0.00263 | 0.0107 | 0.0107 |
| worst abs INL, low range, no mismatch (LSB) | 0.00869 | 0.0087 | 0.00836 | 0.00836 / 0.00837 | 0.0351 / 0.0353 | 0.0353 |
| worst abs INL, high range, no mismatch (LSB) | 0.0145 | 0.0145 | 0.0134 | 0.0134 | 0.0621 | 0.0621 |
| compliance, high range, 0.7 V to 0.35 V (%) | 0.554 | 0.554 | 0.641 | 0.641 | 2.28 | 2.28 |
| I_REF (uA) | 1 | 1 | 0.613 | 0.613 | 1.72 | 1.72 |
| reference loop gain, peak | 0.599 | 0.599 | 0.596 | 0.596 | 0.612 | 0.612 |
| full-scale change 1.08-1.32 V, low range, A (%) | 6.77 | 6.77 | 8.23 | 8.23 | 7 | 7 |
| full-scale change 1.08-1.32 V, high range, B (%) | 6.88 | 6.88 | 8.37 | 8.37 | 7.46 | 7.46 |
| I_REF change 1.08-1.32 V (%) | 7.12 | 7.12 | 9.08 | 9.08 | 6.34 | 6.34 |
| model agreement, worst of codes and ranges (% of full scale) | 0.0469 | 0.0469 | 0.0433 | 0.0433 | 0.199 | 0.199 |
| A - B with no mismatch, worst of codes and ranges (% of full scale, model bench) | 0 | 0 | 0 | 0 | 0.0009 | 0.0004 |
| A in the low range moved by B's warm wake, peak (% of A, model bench) | 0.0639 | 0.0616 | 0.0461 | 0.046 | 0.0215 | 0.0204 |
| A in the high range moved by B's warm wake, peak (% of A, model bench) | 0.0527 | 0.0517 | 0.0412 | 0.0411 | 0.0204 | 0.0194 |
| gm tracking at the corner's temperature, low range | 1.000 | 1.000 | 0.934 | 0.934 | 1.105 | 1.105 |
| gm tracking at the corner's temperature, high range | 1.000 | 1.000 | 0.934 | 0.934 | 1.093 | 1.093 |
| injector pulses, 10 ns supply ramp | 1 | 1 | 1 | 1 | 1 | 1 |
| injector pulses, PD release after a run and a sleep | 1 | 1 | 1 | 1 | 1 | 1 |
| landing, 10 ns supply ramp (I_REF when the pulse ends, x final) | 0.802 | 0.802 | 0.951 | 0.953 | 0.584 | 0.584 |
| landing, PD release (x final) | 0.835 | 0.835 | 0.933 | 0.933 | 0.679 | 0.675 |
| fall-back after the pulse, ramp / release (% of I_REF) | 3.82e-08 / 4.13e-08 | 1.46e-08 / 6.44e-08 | 0.904 / 0.463 | 0.886 / 0.454 | 4.8e-09 / 5.21e-09 | 4.66e-09 / 5.99e-09 |
| 10 ns supply ramp to 1%, A low, B high (us) | 0.482 | 0.495 / 0.49 | 0.455 / 0.483 | 0.503 / 0.515 | 0.53 / 0.528 | 0.537 / 0.532 |
| PD release after a run and a sleep to 1%, A low, B high (us) | 0.472 | 0.489 / 0.484 | 0.485 / 0.52 | 0.543 / 0.557 | 0.501 / 0.499 | 0.509 / 0.504 |
| overshoot after a run and a sleep, high range (x final) | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| legs' drains while both sleep, highest (x VDD) | 0.511 | 0.511 | 0.687 | 0.687 | 0.375 | 0.375 |
| start-up, 10 ns supply ramp, low range: I(IOUT) over the steady value | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| start-up, 100 us supply ramp, low range: I(IOUT) over the steady value | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| start-up, 10 ns supply ramp, high range: I(IOUT) over the steady value | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| start-up, 100 us supply ramp, high range: I(IOUT) over the steady value | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
<!-- end: per_corner -->

Full-scale current over the master's current, over 31/16 (low range) or 31/2 (high range), each
channel with its core extracted: the CI run's dac_core configuration (core_gain bench; A in one
range and B in the other). The code-0 leakage at ff_hot counts in it.

<!-- generated: core_gain (docs/datasheet.py) -->
| range | tt (A / B) | ss_cold (A / B) | ff_hot (A / B) |
|---|---|---|---|
| low | 1.0007 / 1.0007 | 0.9984 / 0.9984 | 1.0219 / 1.0219 |
| high | 1.0002 / 1.0002 | 0.9982 / 0.9982 | 1.0015 / 1.0015 |
<!-- end: core_gain -->

## Supply current

Current into VDD apart from the delivered outputs, which the loads' own source carries
(`make characterise`; supply and pd benches). The specification bounds it at typical (20 uA) with
both channels awake, and with both asleep at ff_hot (300 nA, outputs held at 0.7 V). A channel
asleep while the other runs keeps its leg flowing into its master, so the supply current hardly
falls: that is what makes its wake a warm one.

<!-- generated: supply (docs/datasheet.py) -->
| corner | netlist | both at code 31, ranges A/B low/low, low/high, high/low, high/high (uA) | both at code 0 (uA) | A at code 31 (high range), B asleep (uA) | both asleep, code 0 / 31 (nA) |
|---|---|---|---|---|---|
| tt | schematic | 19, 19, 19, 19 | 19 | 19 | 1.89 / 1.82 |
| tt | extracted | 19, 19, 19, 19 | 19 | 19 | 1.83 / 1.76 |
| ss_cold | schematic | 11.5, 11.5, 11.5, 11.5 | 11.5 | 11.5 | 0.212 / 0.208 |
| ss_cold | extracted | 11.5, 11.5, 11.5, 11.5 | 11.5 | 11.5 | 0.205 / 0.201 |
| ff_hot | schematic | 32.8, 32.8, 32.8, 32.8 | 32.8 | 32.8 | 67.1 / 62.4 |
| ff_hot | extracted | 32.8, 32.8, 32.8, 32.8 | 32.8 | 32.8 | 66.5 / 61.8 |
<!-- end: supply -->

## Wake-up

### Cold wake

Both channels released together after a run and a 4 us sleep of both, every code 31, time from
PD's 50% point, each corner at its own temperature (`make characterise`; wakeup bench). "output
10%" is the last rise through 10% of the final current; "VBP within 10%" the reference's start; the
cascode and gate lines are the channel's selected range's. After a sleep of both channels of a few
tens of ns or less, charge left in the seed's pull-down chain lifts W on release, so the cold wake
is slower; at ss_cold it fails the 1 us stretch.

<!-- generated: wakeup (docs/datasheet.py) -->
| corner | range | netlist | to 1% (us) | output 10% (us) | VBP within 10% (us) | cascode line 99% (us) | gate line 99% (us) | overshoot (x final) |
|---|---|---|---|---|---|---|---|---|
| tt | low | schematic | 0.464 / 0.464 | 0.174 / 0.174 | 0.119 | 0.333 / 0.333 | 0.349 / 0.349 | 1.000 / 1.000 |
| tt | low | extracted | 0.482 / 0.482 | 0.185 / 0.185 | 0.119 | 0.359 / 0.359 | 0.375 / 0.375 | 1.000 / 1.000 |
| tt | high | schematic | 0.464 / 0.464 | 0.178 / 0.178 | 0.119 | 0.347 / 0.347 | 0.357 / 0.357 | 1.000 / 1.000 |
| tt | high | extracted | 0.476 / 0.476 | 0.188 / 0.188 | 0.119 | 0.364 / 0.364 | 0.375 / 0.375 | 1.000 / 1.000 |
| ss_cold | low | schematic | 0.477 / 0.477 | 0.261 / 0.261 | 0.162 | 0.364 / 0.364 | 0.383 / 0.383 | 1.000 / 1.000 |
| ss_cold | low | extracted | 0.54 / 0.539 | 0.281 / 0.281 | 0.162 | 0.407 / 0.407 | 0.429 / 0.429 | 1.000 / 1.000 |
| ss_cold | high | schematic | 0.514 / 0.514 | 0.281 / 0.281 | 0.162 | 0.401 / 0.401 | 0.417 / 0.417 | 1.000 / 1.000 |
| ss_cold | high | extracted | 0.552 / 0.552 | 0.3 / 0.3 | 0.162 | 0.432 / 0.432 | 0.449 / 0.45 | 1.000 / 1.000 |
| ff_hot | low | schematic | 0.496 / 0.496 | 0.124 / 0.124 | 0.109 | 0.399 / 0.399 | 0.403 / 0.403 | 1.000 / 1.000 |
| ff_hot | low | extracted | 0.504 / 0.504 | 0.131 / 0.131 | 0.109 | 0.408 / 0.408 | 0.412 / 0.412 | 1.000 / 1.000 |
| ff_hot | high | schematic | 0.494 / 0.494 | 0.124 / 0.124 | 0.109 | 0.403 / 0.403 | 0.401 / 0.401 | 1.000 / 1.000 |
| ff_hot | high | extracted | 0.499 / 0.499 | 0.129 / 0.129 | 0.109 | 0.409 / 0.409 | 0.407 / 0.407 | 1.000 / 1.000 |
<!-- end: wakeup -->

Time to 1% over temperature, extracted core (`make characterise`), A / B:

<!-- generated: wakeup_temp (docs/datasheet.py) -->
| corner | range | -40 C (us) | 27 C (us) | 105 C (us) |
|---|---|---|---|---|
| tt | low | 0.395 / 0.395 | 0.482 / 0.482 | 0.586 / 0.586 |
| tt | high | 0.398 / 0.398 | 0.476 / 0.476 | 0.58 / 0.58 |
| ss_cold | low | 0.54 / 0.539 | 0.637 / 0.637 | 0.724 / 0.724 |
| ss_cold | high | 0.552 / 0.552 | 0.634 / 0.634 | 0.719 / 0.719 |
| ff_hot | low | 0.324 / 0.324 | 0.409 / 0.409 | 0.504 / 0.504 |
| ff_hot | high | 0.322 / 0.322 | 0.404 / 0.404 | 0.499 / 0.499 |
<!-- end: wakeup_temp -->

![wake-up at three corners](datasheet_wakeup.png)

The model bench's transients at each corner, extracted core (`make characterise`): top, A's cold
wake (the reference asleep until PD_A falls); bottom, B's warm wake (A running). The model's
curves from the committed constants are dashed; the grey band is ±1%.

### Warm wake

B released while A runs at full scale in the other range, each corner at its own temperature
(`make characterise`; wake_warm bench). "A moved" is A's peak deviation after B's release.

<!-- generated: wake_warm (docs/datasheet.py) -->
| corner | netlist | B to 1%, low range (us) | B to 1%, high range (us) | B overshoot, low / high (x final) | A moved, B low / B high (% of A) |
|---|---|---|---|---|---|
| tt | schematic | 0.209 | 0.218 | 1.000 / 1.000 | 0.052 / 0.0639 |
| tt | extracted | 0.242 | 0.237 | 1.000 / 1.000 | 0.0514 / 0.0612 |
| ss_cold | schematic | 0.252 | 0.266 | 1.000 / 1.000 | 0.0413 / 0.046 |
| ss_cold | extracted | 0.309 | 0.292 | 1.000 / 1.000 | 0.0406 / 0.0456 |
| ff_hot | schematic | 0.199 | 0.204 | 1.000 / 1.000 | 0.0202 / 0.0217 |
| ff_hot | extracted | 0.22 | 0.218 | 1.000 / 1.000 | 0.0193 / 0.0204 |
<!-- end: wake_warm -->

## Start-up under mismatch

From the CI run, extracted core, 30 fixed-seed mismatch samples: the start bench (a 10 ns supply
ramp, then a PD release of both channels after a run and a sleep; A low, B high, code 31) at
ss_cold and ff_hot, where the start-up is slowest and fastest; and the overshoot bench (both
channels in the high range, released after a run and a sleep) at ff_hot and -40 C, where the
overshoot is largest. The injector must fire once an event. The same benches without mismatch,
and the start-up ratios after 10 ns and 100 us ramps, are in the per-corner table.

<!-- generated: start_samples (docs/datasheet.py) -->
| corner | samples with figures | runs stopped by ngspice (sample) | injector pulses, 10 ns ramp, least-most | injector pulses, PD release, least-most | landing, least, ramp / release (x final) | fall-back, worst (% of I_REF) | injector once landed, worst (% of I_REF) | 10 ns ramp to 1%, worst (us) | PD release to 1%, worst (us) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 30 | none | 1-1 | 1-1 | 0.628 / 0.606 | 52.6 | 1.3e-05 | 0.672 | 0.676 |
| ff_hot | 30 | none | 1-1 | 1-1 | 0.468 / 0.543 | 3.48e-08 | 0.093 | 0.581 | 0.562 |

| corner | samples | overshoot, A / B, worst (x final) | legs' drains while both sleep, worst (x VDD) |
|---|---|---|---|
| ff_hot, -40 C | 30 | 1.052 / 1.052 | 0.442 |
<!-- end: start_samples -->

## Crosstalk

One channel (the victim) at full scale in the named range while the other wakes in the high range,
toggles its range and back, steps its code 31-0-31 and sleeps; the peak deviation of the victim
over those six events in % of its current, and the time until it is back within 1% for good.
Each channel is the victim in turn. The nodes are the worst of both roles (`make characterise`;
xtalk bench). The other channel waking in the low range, and the crossings, are `make xtalk`'s.

<!-- generated: xtalk (docs/datasheet.py) -->
| corner | running channel's range | netlist | peak deviation, A / B victim (%) | back within 1%, A / B (us) | VBP moved (mV) | running leg's drain moved (mV) | other leg's drain moved (mV) |
|---|---|---|---|---|---|---|---|
| tt | low | schematic | 0.172 / 0.172 | 0 / 0 | 0.856 | 1.34 | 63 |
| tt | low | extracted | 0.41 / 0.41 | 0 / 0 | 0.863 | 1.45 | 63.7 |
| tt | high | schematic | 0.111 / 0.111 | 0 / 0 | 0.856 | 1.34 | 63 |
| tt | high | extracted | 0.108 / 0.108 | 0 / 0 | 0.863 | 1.44 | 63.7 |
| ss_cold | low | schematic | 0.291 / 0.291 | 0 / 0 | 1.21 | 1.93 | 87.3 |
| ss_cold | low | extracted | 0.324 / 0.324 | 0 / 0 | 1.22 | 1.97 | 88.2 |
| ss_cold | high | schematic | 0.28 / 0.28 | 0 / 0 | 1.21 | 1.93 | 87.3 |
| ss_cold | high | extracted | 0.271 / 0.271 | 0 / 0 | 1.22 | 1.97 | 88.2 |
| ff_hot | low | schematic | 0.127 / 0.127 | 0 / 0 | 0.618 | 1.57 | 44.8 |
| ff_hot | low | extracted | 0.233 / 0.233 | 0 / 0 | 0.621 | 1.72 | 45.3 |
| ff_hot | high | schematic | 0.0373 / 0.0373 | 0 / 0 | 0.618 | 1.58 | 44.8 |
| ff_hot | high | extracted | 0.0357 / 0.0357 | 0 / 0 | 0.621 | 1.72 | 45.3 |
<!-- end: xtalk -->

## Linearity and mismatch

From the CI run: the dnl bench's 30 fixed-seed mismatch samples at each corner and range,
extracted core. DNL and INL are in end-point LSB; sigma/mean is over the samples. Most of the
full scale's spread is the reference's (I_REF column: its beta multiplier's own mismatch); the unit
cell's sigma(I)/I is not measured on its own, and DNL, which it sets, is the figure the
specification bounds.

<!-- generated: mismatch (docs/datasheet.py) -->
| corner | range | channel | samples | worst abs DNL (LSB) | worst abs INL (LSB) | full scale, mean (uA) | full scale, sigma/mean | I_REF, sigma/mean |
|---|---|---|---|---|---|---|---|---|
| tt | low | A | 30 | 0.147 | 0.112 | 15.66 | 8.36% | 9.07% |
| tt | low | B | 30 | 0.129 | 0.123 | 15.67 | 8.20% | 9.07% |
| tt | high | A | 30 | 0.197 | 0.138 | 124.7 | 8.31% | 9.07% |
| tt | high | B | 30 | 0.13 | 0.11 | 125 | 7.85% | 9.07% |
| ss_cold | low | A | 30 | 0.23 | 0.161 | 9.414 | 11.63% | 12.58% |
| ss_cold | low | B | 30 | 0.194 | 0.174 | 9.416 | 11.40% | 12.58% |
| ss_cold | high | A | 30 | 0.287 | 0.201 | 74.81 | 11.56% | 12.58% |
| ss_cold | high | B | 30 | 0.186 | 0.155 | 75.07 | 10.89% | 12.58% |
| ff_hot | low | A | 30 | 0.132 | 0.105 | 27.64 | 5.93% | 6.66% |
| ff_hot | low | B | 30 | 0.102 | 0.113 | 27.65 | 5.82% | 6.66% |
| ff_hot | high | A | 30 | 0.136 | 0.134 | 216.2 | 5.93% | 6.66% |
| ff_hot | high | B | 30 | 0.0911 | 0.111 | 216.6 | 5.70% | 6.66% |
<!-- end: mismatch -->

![DNL and INL against code](datasheet_dnl_inl.png)

DNL and INL against code with no mismatch, extracted core, from the model bench's code sweeps
(`make characterise`); A solid, B dotted.

## Channel match

From the CI run: the match bench's 30 fixed-seed mismatch samples at tt, both channels at full
scale in the same range, extracted core. The shared reference cancels in I_A - I_B; each channel's
gain over I_REF (its leg, master and array) carries the rest. Sigma is the samples' standard
deviation (n - 1).

<!-- generated: match (docs/datasheet.py) -->
| range | samples | sigma of (I_A - I_B)/mean | mean of (I_A - I_B)/mean | worst abs | I_A / I_B, mean (uA) | A's gain over I_REF, sigma/mean | B's gain over I_REF, sigma/mean | I_REF, sigma/mean |
|---|---|---|---|---|---|---|---|---|
| low | 30 | 1.18% | -0.06% | -2.44% | 15.66 / 15.67 | 1.87% | 1.97% | 9.07% |
| high | 30 | 1.69% | -0.30% | -3.04% | 124.7 / 125 | 1.93% | 2.10% | 9.07% |
<!-- end: match -->

## Spread of full-scale current

Code 31 over the three corners and -40, 27 and 105 C at each, both channels (the wakeup bench's
final current, extracted core, `make characterise`). The LSB follows 1/R of the kit resistor and
the mobility, as constant gm asks, so the full scale spreads while the biased block's gm does not
(gm tracking above).

<!-- generated: fs_spread (docs/datasheet.py) -->
| range | least (uA) | where | greatest (uA) | where | tt, 27 C (uA), A / B | spread about tt, 27 C |
|---|---|---|---|---|---|---|
| low | 9.318 | ss_cold, -40 C, A | 27.47 | ff_hot, 105 C, A | 15.56 / 15.56 | -40% / +77% |
| high | 74.54 | ss_cold, -40 C, A | 215.3 | ff_hot, 105 C, A | 124.4 / 124.4 | -40% / +73% |
<!-- end: fs_spread -->

![full scale against temperature](datasheet_fs_temp.png)

## Area

<!-- generated: area (docs/datasheet.py) -->
| part | area (um²) | source |
|---|---|---|
| dac_core, drawn (bounding box), x 2 | 4355 each, 8710 in all | lvs figure dac_core.area_um2, CI run |
| steer, drawn (bounding box), x 2 | 1514 each, 3029 in all | lvs figure steer.area_um2, CI run |
| pdpark, drawn (bounding box), x 1 | 22.62 each, 22.62 in all | lvs figure pdpark.area_um2, CI run |
| drawn blocks together | 11761 | the rows above |
| bmref, startup, biasgen: not drawn | 88 gate + 115 resistor | sum of W x L of their devices in spice/, times their instances (a lower bound, no layout) |
<!-- end: area -->

bmref, startup and biasgen are not drawn yet, so the IP's area is not known; the sum of their
devices' areas above is a floor, not an estimate of their layout.

![dac_core layout](dac_core_layout.png)

## Real-number model

model/viobiasdac.sv, for chip simulations in any SystemVerilog simulator that takes real ports
(checked in Icarus Verilog 13, `iverilog -g2012`). Both channels share one reference state and one
set of constants per corner and range:

    IOUT_x = offset(RANGE_x) + code_x x LSB(RANGE_x)                awake, settled
    IOUT_x = I_PD(RANGE_x), or offset(RANGE_x) if the other runs    PD_x = 1
    IOUT_x(t) = final + (I_PD - final) exp(-(t - t_ref - t_d)/tau)  cold wake: the reference started at t_ref
    IOUT_x(t) = new + (old - new) exp(-(t - t_change)/tau_w)        warm wake, code or range change

A wake inside the dead time of a starting reference is a cold one. An x or z on any input makes
the outputs it reaches NaN and reports an error. Choose the corner with the parameter CORNER
("tt", "ss_cold" or "ff_hot"); the output is updated every STEP_NS (10 ns) while settling. The
constants below are model/viobiasdac_corners.svh, written by the model bench at the
three corners (`python3 model/gather.py --sim DIR`) on commit f37ba70, whose circuit differs from
the CI run's by the start-up's dead-zone sink (docs/failures.md, entry 57), the parks of ISU and
the legs' cascode gates (entry 62) and the drawn steer and pdpark; the CI run's model_shipped row
checks them against this circuit. The times to 1% are the model's equations at code 31 against the model bench's transistors at
`make characterise` (A's cold wake, B's warm wake; extracted core), and agreement is its
shipped_err_pct_fs (largest |model - transistors| over all 64 codes of each channel, in % of that
range's full scale). Where the transistors rise fast and then tail, the fit gives no dead time and
a time constant that keeps the time to 1%: the model then reaches 90% later than the transistors
do.

<!-- generated: model (docs/datasheet.py) -->
| corner | range | LSB (nA) | offset (nA) | power-down (nA) | dead time (ns) | time constant, cold (ns) | time constant, warm (ns) | cold wake to 1%, model / transistors (us) | warm wake to 1%, model / transistors (us) | agreement, A / B, worse range (% FS) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | low | 501.4 | 13.4 | 11.7 | 213 | 35.9 | 50.7 | 0.378 / 0.474 | 0.233 / 0.238 | 0.0469 / 0.0469 |
| tt | high | 4012 | 21.1 | 11.9 | 212 | 34 | 47.9 | 0.368 / 0.468 | 0.22 / 0.226 | 0.0469 / 0.0469 |
| ss_cold | low | 300.6 | 0.0597 | 0.0448 | 328 | 35.8 | 64.9 | 0.493 / 0.542 | 0.299 / 0.304 | 0.0433 / 0.0433 |
| ss_cold | high | 2404 | 0.105 | 0.0462 | 325 | 33.9 | 59.8 | 0.481 / 0.534 | 0.275 / 0.283 | 0.0433 / 0.0433 |
| ff_hot | low | 864.2 | 679 | 630 | 123 | 62 | 46 | 0.407 / 0.5 | 0.211 / 0.214 | 0.194 / 0.194 |
| ff_hot | high | 6916 | 970 | 635 | 117 | 61.6 | 44.1 | 0.4 / 0.495 | 0.203 / 0.208 | 0.194 / 0.194 |
<!-- end: model -->
