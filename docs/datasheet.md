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
- dac_core (both arrays and masters) is drawn and instanced once per channel; every extracted
  figure below simulates it as extracted from its layout (wiring capacitance). The other five
  blocks are schematics with junction areas and estimated wire loads (the README's floorplan) in
  both columns.
- steer and pdpark have been drawn since the runs of this file (README, "Layout of steer" and
  "Layout of pdpark": 1514 um² and 22.6 um², each with its own configuration at SIGNOFF PASS);
  every figure here still has them as schematics, until the datasheet is made again.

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

Every table names which of these made it. Extracted: dac_core extracted from its layout (wiring
capacitance), the other five blocks as schematics with junction areas and the floorplan's
wire-load estimates. Schematic: all six blocks as schematics; dac_core's schematic has carried no wire-load estimate since it was drawn, so its
wiring shows in the extracted column only. No figure in this file comes from the model unless it
says so.

<!-- generated: sources (docs/datasheet.py) -->
- characterisation: `make characterise` at commit 0442f08 (2026-12-26)
- CI run: `signoff run` in `make test` of a clone at commit c991ed2 (2026-12-26)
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
| LSB, high range (nA, end points) | 4012 | 4012 | 2404 | 2404 | 6916 | 6916 |
| range ratio | 8 | 8 | 8 | 8 | 7.84 | 7.84 |
| code-0 current, low range (nA) | 13.6 | 13.8 | 0.493 | 0.891 | 679 | 679 |
| code-0 current, high range (nA) | 21.2 | 21.3 | 0.941 | 1.36 | 970 | 970 |
| code-0 current, low range (LSB) | 0.0271 | 0.0276 | 0.00164 | 0.00296 | 0.766 | 0.766 |
| code-0 current, high range (LSB) | 0.00528 | 0.00532 | 0.000391 | 0.000565 | 0.14 | 0.14 |
| worst abs DNL, low range, no mismatch (LSB) | 0.00132 | 0.00134 | no figure / 0.00162 | 0.00162 | no figure / 0.00562 | 0.00564 / 0.00563 |
| worst abs DNL, high range, no mismatch (LSB) | 0.00273 | 0.00273 | 0.00263 / no figure | 0.00263 | 0.0107 / no figure | 0.0107 |
| worst abs INL, low range, no mismatch (LSB) | 0.00869 | 0.0087 | no figure / 0.00836 | 0.00837 | no figure / 0.0353 | 0.0352 / 0.0353 |
| worst abs INL, high range, no mismatch (LSB) | 0.0145 | 0.0145 | 0.0134 / no figure | 0.0134 | 0.0621 / no figure | 0.0621 |
| compliance, high range, 0.7 V to 0.35 V (%) | 0.554 | 0.554 | 0.641 | 0.641 | 2.28 | 2.28 |
| I_REF (uA) | 1 | 1 | 0.613 | 0.613 | 1.72 | 1.72 |
| reference loop gain, peak | 0.599 | 0.599 | 0.596 | 0.596 | 0.612 | 0.612 |
| full-scale change 1.08-1.32 V, low range, A (%) | 6.77 | 6.77 | 8.23 | 8.23 | 7 | 7 |
| full-scale change 1.08-1.32 V, high range, B (%) | 6.88 | 6.88 | 8.37 | 8.37 | 7.46 | 7.46 |
| I_REF change 1.08-1.32 V (%) | 7.12 | 7.12 | 9.08 | 9.08 | 6.34 | 6.34 |
| model agreement, worst of codes and ranges (% of full scale) | 0.0469 | 0.0469 | 0.0433 | 0.0433 | 0.199 | 0.199 |
| A - B with no mismatch, worst of codes and ranges (% of full scale, model bench) | 0 | 0 | 0 | 0 | 0 | 0.0001 |
| A in the low range moved by B's warm wake, peak (% of A, model bench) | 0.0641 | 0.06 | 0.0463 | 0.0435 | 0.0215 | 0.0203 |
| A in the high range moved by B's warm wake, peak (% of A, model bench) | 0.0527 | 0.0511 | 0.0423 | 0.0407 | 0.0205 | 0.0195 |
| gm tracking at the corner's temperature, low range | 1.000 | 1.000 | 0.934 | 0.934 | 1.105 | 1.105 |
| gm tracking at the corner's temperature, high range | 1.000 | 1.000 | 0.934 | 0.934 | 1.093 | 1.093 |
| injector pulses, 10 ns supply ramp | 1 | 1 | 1 | 1 | 1 | 1 |
| injector pulses, PD release after a run and a sleep | 1 | 1 | 1 | 1 | 1 | 1 |
| landing, 10 ns supply ramp (I_REF when the pulse ends, x final) | 0.802 | 0.802 | 0.951 | 0.952 | 0.579 | 0.58 |
| landing, PD release (x final) | 0.835 | 0.835 | 0.927 | 0.927 | 0.677 | 0.677 |
| fall-back after the pulse, ramp / release (% of I_REF) | 2.42e-08 / 2.52e-08 | 2.28e-08 / 4.64e-08 | 0.841 / 0.385 | 0.833 / 0.382 | 6.82e-09 / 7.67e-09 | 2.45e-09 / 8.25e-09 |
| 10 ns supply ramp to 1%, A low, B high (us) | 0.483 | 0.494 / 0.488 | 0.456 / 0.484 | 0.497 / 0.507 | 0.53 / 0.528 | 0.537 / 0.531 |
| PD release after a run and a sleep to 1%, A low, B high (us) | 0.477 | 0.491 / 0.485 | 0.493 / 0.527 | 0.542 / 0.553 | 0.495 / 0.493 | 0.502 / 0.496 |
| overshoot after a run and a sleep, high range (x final) | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| legs' drains while both sleep, highest (x VDD) | 0.511 | 0.511 | 0.701 | 0.698 | 0.375 | 0.375 |
| start-up, 10 ns supply ramp, low range: I(IOUT) over the steady value | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| start-up, 100 us supply ramp, low range: I(IOUT) over the steady value | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| start-up, 10 ns supply ramp, high range: I(IOUT) over the steady value | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| start-up, 100 us supply ramp, high range: I(IOUT) over the steady value | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |

Runs that gave no figure (A / B in a cell):

- worst abs DNL, low range, no mismatch (LSB), ss_cold, schematic core, A: no figure; the deck's run at ss_cold range_hi=0 said: the transient stopped at 2.04485E-08 s
- worst abs DNL, low range, no mismatch (LSB), ff_hot, schematic core, A: no figure; the deck's run at ff_hot range_hi=0 said: a code's I_REF differs from the transient's by more than 0.1%
- worst abs DNL, high range, no mismatch (LSB), ss_cold, schematic core, B: no figure; the deck's run at ss_cold range_hi=0 said: the transient stopped at 2.04485E-08 s
- worst abs DNL, high range, no mismatch (LSB), ff_hot, schematic core, B: no figure; the deck's run at ff_hot range_hi=0 said: a code's I_REF differs from the transient's by more than 0.1%
- worst abs INL, low range, no mismatch (LSB), ss_cold, schematic core, A: no figure; the deck's run at ss_cold range_hi=0 said: the transient stopped at 2.04485E-08 s
- worst abs INL, low range, no mismatch (LSB), ff_hot, schematic core, A: no figure; the deck's run at ff_hot range_hi=0 said: a code's I_REF differs from the transient's by more than 0.1%
- worst abs INL, high range, no mismatch (LSB), ss_cold, schematic core, B: no figure; the deck's run at ss_cold range_hi=0 said: the transient stopped at 2.04485E-08 s
- worst abs INL, high range, no mismatch (LSB), ff_hot, schematic core, B: no figure; the deck's run at ff_hot range_hi=0 said: a code's I_REF differs from the transient's by more than 0.1%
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
| tt | schematic | 19, 19, 19, 19 | 19 | 19 | 2.18 / 2.1 |
| tt | extracted | 19, 19, 19, 19 | 19 | 19 | 2.18 / 2.1 |
| ss_cold | schematic | 11.5, 11.5, 11.5, 11.5 | 11.5 | 11.5 | 0.212 / 0.207 |
| ss_cold | extracted | 11.5, 11.5, 11.5, 11.5 | 11.5 | 11.5 | 0.212 / 0.207 |
| ff_hot | schematic | 32.8, 32.8, 32.8, 32.8 | 32.8 | 32.8 | 89.5 / 84.8 |
| ff_hot | extracted | 32.8, 32.8, 32.8, 32.8 | 32.8 | 32.8 | 89.5 / 84.8 |
<!-- end: supply -->

## Wake-up

### Cold wake

Both channels released together after a run and a sleep of both, every code 31, time from PD's
50% point, each corner at its own temperature (`make characterise`; wakeup bench). "output 10%"
is the last rise through 10% of the final current; "VBP within 10%" the reference's start; the
cascode and gate lines are the channel's selected range's.

<!-- generated: wakeup (docs/datasheet.py) -->
| corner | range | netlist | to 1% (us) | output 10% (us) | VBP within 10% (us) | cascode line 99% (us) | gate line 99% (us) | overshoot (x final) |
|---|---|---|---|---|---|---|---|---|
| tt | low | schematic | 0.461 / 0.462 | 0.176 / 0.176 | 0.12 | 0.334 / 0.335 | 0.35 / 0.35 | 1.000 / 1.000 |
| tt | low | extracted | 0.476 / 0.476 | 0.185 / 0.185 | 0.12 | 0.357 / 0.357 | 0.372 / 0.372 | 1.000 / 1.000 |
| tt | high | schematic | 0.461 / 0.461 | 0.18 / 0.18 | 0.12 | 0.348 / 0.348 | 0.358 / 0.358 | 1.000 / 1.000 |
| tt | high | extracted | 0.469 / 0.469 | 0.187 / 0.187 | 0.12 | 0.36 / 0.36 | 0.37 / 0.37 | 1.000 / 1.000 |
| ss_cold | low | schematic | 0.473 / 0.473 | 0.264 / 0.264 | 0.164 | 0.367 / 0.367 | 0.387 / 0.387 | 1.000 / 1.000 |
| ss_cold | low | extracted | 0.529 / 0.529 | 0.28 / 0.28 | 0.164 | 0.404 / 0.404 | 0.426 / 0.426 | 1.000 / 1.000 |
| ss_cold | high | schematic | 0.507 / 0.507 | 0.284 / 0.284 | 0.164 | 0.404 / 0.405 | 0.42 / 0.42 | 1.000 / 1.000 |
| ss_cold | high | extracted | 0.537 / 0.537 | 0.297 / 0.297 | 0.164 | 0.426 / 0.426 | 0.442 / 0.442 | 1.000 / 1.000 |
| ff_hot | low | schematic | 0.487 / 0.487 | 0.116 / 0.116 | 0.102 | 0.391 / 0.392 | 0.395 / 0.395 | 1.000 / 1.000 |
| ff_hot | low | extracted | 0.493 / 0.493 | 0.122 / 0.122 | 0.102 | 0.398 / 0.398 | 0.402 / 0.402 | 1.000 / 1.000 |
| ff_hot | high | schematic | 0.485 / 0.485 | 0.115 / 0.115 | 0.102 | 0.395 / 0.395 | 0.392 / 0.392 | 1.000 / 1.000 |
| ff_hot | high | extracted | 0.488 / 0.488 | 0.119 / 0.119 | 0.102 | 0.399 / 0.399 | 0.397 / 0.397 | 1.000 / 1.000 |
<!-- end: wakeup -->

Time to 1% over temperature, extracted core (`make characterise`), A / B:

<!-- generated: wakeup_temp (docs/datasheet.py) -->
| corner | range | -40 C (us) | 27 C (us) | 105 C (us) |
|---|---|---|---|---|
| tt | low | 0.387 / 0.386 | 0.476 / 0.476 | 0.573 / 0.573 |
| tt | high | 0.387 / 0.387 | 0.469 / 0.469 | 0.567 / 0.567 |
| ss_cold | low | 0.529 / 0.529 | 0.636 / 0.636 | 0.718 / 0.718 |
| ss_cold | high | 0.537 / 0.537 | 0.631 / 0.631 | 0.712 / 0.712 |
| ff_hot | low | 0.318 / 0.318 | 0.398 / 0.398 | 0.493 / 0.493 |
| ff_hot | high | 0.314 / 0.314 | 0.391 / 0.391 | 0.488 / 0.488 |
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
| tt | schematic | 0.209 | 0.218 | 1.000 / 1.000 | 0.0522 / 0.064 |
| tt | extracted | 0.238 | 0.231 | 1.000 / 1.000 | 0.0506 / 0.0602 |
| ss_cold | schematic | 0.252 | 0.266 | 1.000 / 1.000 | 0.0413 / 0.0463 |
| ss_cold | extracted | 0.304 | 0.285 | 1.000 / 1.000 | 0.0402 / 0.0437 |
| ff_hot | schematic | 0.199 | 0.205 | 1.000 / 1.000 | 0.0203 / 0.0215 |
| ff_hot | extracted | 0.217 | 0.214 | 1.000 / 1.000 | 0.0193 / 0.0203 |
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
| ss_cold | 30 | none | 1-1 | 1-1 | 0.57 / 0.551 | 98.3 | 2.89e-05 | 0.726 | 0.744 |
| ff_hot | 30 | none | 1-1 | 1-1 | 0.456 / 0.525 | 2.16 | 0.12 | 0.589 | 0.569 |

| corner | samples | overshoot, A / B, worst (x final) | legs' drains while both sleep, worst (x VDD) |
|---|---|---|---|
| ff_hot, -40 C | 30 | 1.140 / 1.146 | 0.442 |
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
| tt | low | schematic | 0.172 / 0.172 | 0 / 0 | 0.861 | 1.35 | 63.3 |
| tt | low | extracted | 0.453 / 0.453 | 0 / 0 | 0.868 | 1.35 | 63.9 |
| tt | high | schematic | 0.112 / 0.112 | 0 / 0 | 0.861 | 1.35 | 63.3 |
| tt | high | extracted | 0.109 / 0.109 | 0 / 0 | 0.868 | 1.36 | 63.9 |
| ss_cold | low | schematic | 0.292 / 0.292 | 0 / 0 | 1.22 | 1.95 | 87.9 |
| ss_cold | low | extracted | 0.275 / 0.275 | 0 / 0 | 1.23 | 1.97 | 88.7 |
| ss_cold | high | schematic | 0.28 / 0.28 | 0 / 0 | 1.22 | 1.94 | 87.9 |
| ss_cold | high | extracted | 0.273 / 0.273 | 0 / 0 | 1.23 | 1.96 | 88.7 |
| ff_hot | low | schematic | 0.127 / 0.127 | 0 / 0 | 0.621 | 1.59 | 45.1 |
| ff_hot | low | extracted | 0.18 / 0.18 | 0 / 0 | 0.625 | 1.59 | 45.4 |
| ff_hot | high | schematic | 0.0374 / 0.0374 | 0 / 0 | 0.621 | 1.59 | 45.1 |
| ff_hot | high | extracted | 0.036 / 0.036 | 0 / 0 | 0.625 | 1.59 | 45.4 |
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
| tt | low | A | 30 | 0.244 | 0.131 | 15.66 | 8.34% | 9.07% |
| tt | low | B | 30 | 0.22 | 0.119 | 15.63 | 8.48% | 9.07% |
| tt | high | A | 30 | 0.202 | 0.116 | 125 | 8.27% | 9.07% |
| tt | high | B | 30 | 0.197 | 0.132 | 125.2 | 8.46% | 9.07% |
| ss_cold | low | A | 30 | 0.35 | 0.183 | 9.409 | 11.61% | 12.58% |
| ss_cold | low | B | 30 | 0.324 | 0.17 | 9.387 | 11.82% | 12.58% |
| ss_cold | high | A | 30 | 0.295 | 0.161 | 75.04 | 11.49% | 12.58% |
| ss_cold | high | B | 30 | 0.299 | 0.194 | 75.25 | 11.82% | 12.58% |
| ff_hot | low | A | 30 | 0.159 | 0.116 | 27.64 | 5.95% | 6.71% |
| ff_hot | low | B | 30 | 0.154 | 0.111 | 27.62 | 6.01% | 6.71% |
| ff_hot | high | A | 30 | 0.136 | 0.127 | 216.5 | 6.00% | 6.71% |
| ff_hot | high | B | 30 | 0.107 | 0.115 | 216.7 | 6.07% | 6.71% |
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
| low | 30 | 1.01% | +0.17% | -1.93% | 15.66 / 15.63 | 1.90% | 1.85% | 9.07% |
| high | 30 | 1.60% | -0.16% | -3.07% | 125 / 125.2 | 2.01% | 1.89% | 9.07% |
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
| high | 74.54 | ss_cold, -40 C, A | 215.4 | ff_hot, 105 C, A | 124.4 / 124.4 | -40% / +73% |
<!-- end: fs_spread -->

![full scale against temperature](datasheet_fs_temp.png)

## Area

<!-- generated: area (docs/datasheet.py) -->
| part | area (um²) | source |
|---|---|---|
| dac_core, drawn (bounding box), x 2 | 4355 each, 8710 in all | lvs figure dac_core.area_um2, CI run |
| bmref, startup, biasgen, steer x 2, pdpark: not drawn | 483 gate + 115 resistor | sum of W x L of their devices in spice/, times their instances (a lower bound, no layout) |
<!-- end: area -->

In the runs of this file only dac_core was drawn, so the IP's area is not known; the sum of the
other blocks' devices' areas above is a floor, not an estimate of their layout. steer (36.5 x 41.5
um, once per channel) and pdpark (4.95 x 4.57 um) have been drawn since.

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
the CI run's only by the start-up's dead-zone sink (docs/failures.md, entry 57); the CI run's model_shipped row
checks them against this circuit. The times to 1% are the model's equations at code 31 against the model bench's transistors at
`make characterise` (A's cold wake, B's warm wake; extracted core), and agreement is its
shipped_err_pct_fs (largest |model - transistors| over all 64 codes of each channel, in % of that
range's full scale). Where the transistors rise fast and then tail, the fit gives no dead time and
a time constant that keeps the time to 1%: the model then reaches 90% later than the transistors
do.

<!-- generated: model (docs/datasheet.py) -->
| corner | range | LSB (nA) | offset (nA) | power-down (nA) | dead time (ns) | time constant, cold (ns) | time constant, warm (ns) | cold wake to 1%, model / transistors (us) | warm wake to 1%, model / transistors (us) | agreement, A / B, worse range (% FS) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | low | 501.4 | 13.4 | 11.7 | 213 | 35.9 | 50.7 | 0.378 / 0.462 | 0.233 / 0.233 | 0.0469 / 0.0469 |
| tt | high | 4012 | 21.1 | 11.9 | 212 | 34 | 47.9 | 0.368 / 0.455 | 0.22 / 0.221 | 0.0469 / 0.0469 |
| ss_cold | low | 300.6 | 0.0597 | 0.0448 | 328 | 35.8 | 64.9 | 0.493 / 0.523 | 0.299 / 0.299 | 0.0433 / 0.0433 |
| ss_cold | high | 2404 | 0.105 | 0.0462 | 325 | 33.9 | 59.8 | 0.481 / 0.51 | 0.275 / 0.275 | 0.0433 / 0.0433 |
| ff_hot | low | 864.2 | 679 | 630 | 123 | 62 | 46 | 0.407 / 0.493 | 0.211 / 0.211 | 0.195 / 0.195 |
| ff_hot | high | 6916 | 970 | 635 | 117 | 61.6 | 44.1 | 0.4 / 0.488 | 0.203 / 0.203 | 0.195 / 0.195 |
<!-- end: model -->
