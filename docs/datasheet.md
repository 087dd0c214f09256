# viobiasdac datasheet

viobiasdac is a two-channel, 5-bit, two-range bias-current sink for IHP SG13G2 (sg13_lv MOS only).
Each channel, A and B, sinks its own code x LSB from the diode-connected device of the analog block
it biases: 0.5 uA per LSB in the low range and 4 uA in the high range at typical, following
constant gm away from typical. Both channels share one self-biased reference. A channel sleeps
with the block it biases; when both sleep the reference stops and the IP draws leakage only.

- Reference: a self-biased delta-Vov beta multiplier with a kit rppd resistor, so the LSB tracks
  1/R and the biased block's gm stays constant over process and temperature. It runs while either
  channel is awake.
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
  blocks are schematics with junction areas in both columns.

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
capacitance), the other five blocks as schematics with junction areas. Schematic: all six blocks
as schematics; dac_core's schematic has carried no wire-load estimate since it was drawn, so its
wiring shows in the extracted column only. No figure in this file comes from the model unless it
says so.

<!-- generated: sources (docs/datasheet.py) -->
- characterisation: `make characterise` at commit be5dcde (2026-12-25); the model bench at 10347e0 (the same circuit, its deck without KLU)
- CI run: `signoff run` in `make test` of a clone at commit 10347e0 (2026-12-25)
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
| full scale, low range (uA) | 15.4 | 15.4 | 9.2 | 9.2 | 27.1 | 27.1 |
| full scale, high range (uA) | 123 | 123 | 73.6 | 73.6 | 213 | 213 |
| LSB, low range (nA, end points) | 497 | 497 | 297 | 297 | 853 | 853 |
| LSB, high range (nA, end points) | 3976 | 3976 | 2373 | 2373 | 6830 | 6830 |
| range ratio | 8 | 8 | 8 | 8 | 7.84 | 7.84 |
| code-0 current, low range (nA) | 13.6 | 13.8 | 0.494 | 0.89 | 679 | 678 |
| code-0 current, high range (nA) | 21.2 | 21.3 | 0.941 | 1.36 | 969 | 969 |
| code-0 current, low range (LSB) | 0.0274 | 0.0278 | 0.00166 | 0.003 | 0.775 | 0.775 |
| code-0 current, high range (LSB) | 0.00533 | 0.00536 | 0.000397 | 0.000572 | 0.141 | 0.141 |
| worst abs DNL, low range, no mismatch (LSB) | 0.00132 | 0.00133 | 0.00162 | 0.00162 | 0.00565 | 0.00565 |
| worst abs DNL, high range, no mismatch (LSB) | 0.00273 | 0.00273 | 0.00263 | 0.00263 | 0.0106 | 0.0106 |
| worst abs INL, low range, no mismatch (LSB) | 0.00866 | 0.00867 | 0.00834 | 0.00834 | 0.0351 | 0.0352 |
| worst abs INL, high range, no mismatch (LSB) | 0.0145 | 0.0145 | 0.0134 | 0.0134 | 0.0619 | 0.0619 |
| compliance, high range, 0.7 V to 0.35 V (%) | 0.554 | 0.554 | 0.641 | 0.641 | 2.28 | 2.28 |
| I_REF (uA) | 0.989 | 0.989 | 0.604 | 0.604 | 1.68 | 1.68 |
| reference loop gain, peak | 0.6 | 0.6 | 0.593 | 0.593 | 0.615 | 0.615 |
| full-scale change 1.08-1.32 V, low range, A (%) | 5.73 | 5.73 | 7.03 | 7.03 | 6.04 | 6.04 |
| full-scale change 1.08-1.32 V, high range, B (%) | 5.84 | 5.84 | 7.17 | 7.17 | 6.48 | 6.48 |
| I_REF change 1.08-1.32 V (%) | 6.02 | 6.02 | 7.6 | 7.6 | 5.36 | 5.36 |
| model agreement, worst of codes and ranges (% of full scale) | 0.0468 | 0.0468 | 0.0432 | 0.0432 | 0.199 | 0.199 |
| A - B with no mismatch, worst of codes and ranges (% of full scale, model bench) | 0 | 0 | 0 | 0 | 0.0002 | 0 |
| A in the low range moved by B's warm wake, peak (% of A, model bench) | 0.0754 | 0.0708 | 0.0371 | 0.0353 | 0.0297 | 0.0279 |
| A in the high range moved by B's warm wake, peak (% of A, model bench) | 0.0609 | 0.0589 | 0.0321 | 0.0317 | 0.0271 | 0.0258 |
| gm tracking at the corner's temperature, low range | 0.999 | 0.999 | 0.931 | 0.931 | 1.102 | 1.102 |
| gm tracking at the corner's temperature, high range | 1.000 | 1.000 | 0.932 | 0.932 | 1.091 | 1.091 |
| injector pulses, 10 ns supply ramp | 1 | 1 | 2 | 1 | 1 | 1 |
| injector pulses, PD release after a run and a sleep | 1 | 1 | 1 | 1 | 1 | 1 |
| 10 ns supply ramp to 1%, A low, B high (us) | 0.98 / 0.978 | 0.986 / 0.98 | 0.593 / 0.603 | 1.26 | 0.935 | 0.941 / 0.937 |
| PD release after a run and a sleep to 1%, A low, B high (us) | 0.645 / 0.641 | 0.651 / 0.645 | 0.853 / 0.851 | 0.861 / 0.855 | 0.59 | 0.595 / 0.591 |
| overshoot after a run and a sleep, high range (x final) | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| legs' drains while both sleep, highest (x VDD) | 0.509 | 0.509 | 0.702 | 0.702 | 0.373 | 0.373 |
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
| low | 1.0008 / 1.0008 | 0.9984 / 0.9984 | 1.0224 / 1.0224 |
| high | 1.0002 / 1.0002 | 0.9982 / 0.9982 | 1.0018 / 1.0018 |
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
| tt | schematic | 18.6, 18.6, 18.6, 18.6 | 18.6 | 18.6 | 1.96 / 1.88 |
| tt | extracted | 18.6, 18.6, 18.6, 18.6 | 18.6 | 18.6 | 1.96 / 1.88 |
| ss_cold | schematic | 11.1, 11.1, 11.1, 11.1 | 11.1 | 11.1 | 0.221 / 0.216 |
| ss_cold | extracted | 11.1, 11.1, 11.1, 11.1 | 11.1 | 11.1 | 0.221 / 0.216 |
| ff_hot | schematic | 31.9, 31.9, 31.9, 31.9 | 31.8 | 31.8 | 69.2 / 64.5 |
| ff_hot | extracted | 31.9, 31.9, 31.9, 31.9 | 31.8 | 31.8 | 69.2 / 64.5 |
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
| tt | low | schematic | 0.642 / 0.642 | 0.0785 / 0.0786 | 0.0191 | 0.384 / 0.384 | 0.408 / 0.408 | 1.000 / 1.000 |
| tt | low | extracted | 0.647 / 0.647 | 0.0891 / 0.0891 | 0.0191 | 0.39 / 0.39 | 0.414 / 0.414 | 1.000 / 1.000 |
| tt | high | schematic | 0.639 / 0.638 | 0.0847 / 0.0846 | 0.0192 | 0.39 / 0.389 | 0.404 / 0.404 | 1.000 / 1.000 |
| tt | high | extracted | 0.642 / 0.641 | 0.0926 / 0.0926 | 0.0191 | 0.393 / 0.393 | 0.408 / 0.408 | 1.000 / 1.000 |
| ss_cold | low | schematic | 0.85 / 0.85 | 0.158 / 0.158 | 0.0265 | 0.476 / 0.476 | 0.52 / 0.52 | 1.000 / 1.000 |
| ss_cold | low | extracted | 0.858 / 0.858 | 0.183 / 0.183 | 0.0265 | 0.484 / 0.484 | 0.528 / 0.528 | 1.000 / 1.000 |
| ss_cold | high | schematic | 0.848 / 0.848 | 0.19 / 0.19 | 0.0265 | 0.481 / 0.481 | 0.516 / 0.516 | 1.000 / 1.000 |
| ss_cold | high | extracted | 0.853 / 0.853 | 0.209 / 0.209 | 0.0266 | 0.488 / 0.488 | 0.522 / 0.522 | 1.000 / 1.000 |
| ff_hot | low | schematic | 0.585 / 0.585 | 0.0486 / 0.0486 | 0.0221 | 0.423 / 0.423 | 0.423 / 0.423 | 1.000 / 1.000 |
| ff_hot | low | extracted | 0.59 / 0.59 | 0.0535 / 0.0535 | 0.0221 | 0.427 / 0.427 | 0.427 / 0.427 | 1.000 / 1.000 |
| ff_hot | high | schematic | 0.584 / 0.584 | 0.0471 / 0.0471 | 0.0222 | 0.427 / 0.427 | 0.417 / 0.417 | 1.000 / 1.000 |
| ff_hot | high | extracted | 0.587 / 0.587 | 0.0506 / 0.0506 | 0.0221 | 0.429 / 0.429 | 0.419 / 0.419 | 1.000 / 1.000 |
<!-- end: wakeup -->

Time to 1% over temperature, extracted core (`make characterise`), A / B:

<!-- generated: wakeup_temp (docs/datasheet.py) -->
| corner | range | -40 C (us) | 27 C (us) | 105 C (us) |
|---|---|---|---|---|
| tt | low | 0.434 / 0.433 | 0.647 / 0.647 | 0.796 / 0.796 |
| tt | high | 0.427 / 0.428 | 0.642 / 0.641 | 0.791 / 0.791 |
| ss_cold | low | 0.858 / 0.858 | 0.928 / 0.926 | 1.03 / 1.03 |
| ss_cold | high | 0.853 / 0.853 | 0.921 / 0.923 | 1.02 / 1.02 |
| ff_hot | low | 0.515 / 0.516 | 0.241 / 0.241 | 0.59 / 0.59 |
| ff_hot | high | 0.51 / 0.509 | 0.233 / 0.233 | 0.587 / 0.587 |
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
| tt | schematic | 0.207 | 0.215 | 1.000 / 1.000 | 0.0603 / 0.0755 |
| tt | extracted | 0.236 | 0.229 | 1.000 / 1.000 | 0.0581 / 0.0704 |
| ss_cold | schematic | 0.25 | 0.263 | 1.000 / 1.000 | 0.032 / 0.0375 |
| ss_cold | extracted | 0.303 | 0.282 | 1.000 / 1.000 | 0.0311 / 0.0352 |
| ff_hot | schematic | 0.197 | 0.203 | 1.000 / 1.000 | 0.0267 / 0.0296 |
| ff_hot | extracted | 0.216 | 0.213 | 1.000 / 1.000 | 0.0256 / 0.0278 |
<!-- end: wake_warm -->

## Start-up under mismatch

From the CI run, extracted core, 30 fixed-seed mismatch samples: the start bench (a 10 ns supply
ramp, then a PD release of both channels after a run and a sleep; A low, B high, code 31) at
ss_cold and ff_hot, where the start-up is slowest and fastest; and the overshoot bench (both
channels in the high range, released after a run and a sleep) at ff_hot and -40 C, where the
overshoot is largest. The injector must fire once an event. The same benches without mismatch,
and the start-up ratios after 10 ns and 100 us ramps, are in the per-corner table.

<!-- generated: start_samples (docs/datasheet.py) -->
| corner | samples with figures | runs stopped by ngspice (sample) | injector pulses, 10 ns ramp, least-most | injector pulses, PD release, least-most | 10 ns ramp to 1%, worst (us) | PD release to 1%, worst (us) |
|---|---|---|---|---|---|---|
| ss_cold | 29 | 23 | 1-2 | 1-1 | 1.36 | 0.957 |
| ff_hot | 30 | none | 1-1 | 1-1 | 1.04 | 0.641 |

| corner | samples | overshoot, A / B, worst (x final) | legs' drains while both sleep, worst (x VDD) |
|---|---|---|---|
| ff_hot, -40 C | 30 | 1.124 / 1.124 | 0.432 |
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
| tt | low | schematic | 0.305 / 0.305 | 0 / 0 | 0.898 | 3.36 | 72.7 |
| tt | low | extracted | 0.653 / 0.653 | 0 / 0 | 0.904 | 3.37 | 73.5 |
| tt | high | schematic | 0.138 / 0.138 | 0 / 0 | 0.898 | 3.37 | 72.7 |
| tt | high | extracted | 0.134 / 0.134 | 0 / 0 | 0.904 | 3.38 | 73.5 |
| ss_cold | low | schematic | 0.314 / 0.314 | 0 / 0 | 1.24 | 3.66 | 97.1 |
| ss_cold | low | extracted | 0.381 / 0.381 | 0 / 0 | 1.26 | 3.64 | 98.2 |
| ss_cold | high | schematic | 0.3 / 0.3 | 0 / 0 | 1.24 | 3.67 | 97.1 |
| ss_cold | high | extracted | 0.294 / 0.294 | 0 / 0 | 1.26 | 3.64 | 98.2 |
| ff_hot | low | schematic | 0.227 / 0.227 | 0 / 0 | 0.741 | 3.28 | 57.8 |
| ff_hot | low | extracted | 0.345 / 0.345 | 0 / 0 | 0.744 | 3.32 | 57.7 |
| ff_hot | high | schematic | 0.0497 / 0.0497 | 0 / 0 | 0.741 | 3.28 | 57.8 |
| ff_hot | high | extracted | 0.0504 / 0.0504 | 0 / 0 | 0.744 | 3.32 | 57.7 |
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
| tt | low | A | 30 | 0.193 | 0.105 | 15.39 | 4.99% | 5.81% |
| tt | low | B | 30 | 0.168 | 0.111 | 15.42 | 5.00% | 5.81% |
| tt | high | A | 30 | 0.19 | 0.124 | 123.2 | 5.20% | 5.81% |
| tt | high | B | 30 | 0.209 | 0.129 | 123.5 | 4.98% | 5.81% |
| ss_cold | low | A | 30 | 0.278 | 0.147 | 9.164 | 6.89% | 8.02% |
| ss_cold | low | B | 30 | 0.231 | 0.157 | 9.186 | 6.94% | 8.02% |
| ss_cold | high | A | 30 | 0.277 | 0.177 | 73.37 | 7.20% | 8.02% |
| ss_cold | high | B | 30 | 0.321 | 0.184 | 73.65 | 6.95% | 8.02% |
| ff_hot | low | A | 30 | 0.116 | 0.0983 | 27.13 | 3.65% | 4.34% |
| ff_hot | low | B | 30 | 0.109 | 0.1 | 27.17 | 3.63% | 4.34% |
| ff_hot | high | A | 30 | 0.112 | 0.12 | 212.8 | 3.82% | 4.34% |
| ff_hot | high | B | 30 | 0.116 | 0.118 | 213.1 | 3.62% | 4.34% |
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
| low | 30 | 1.02% | -0.17% | +2.35% | 15.39 / 15.42 | 1.36% | 1.53% | 5.81% |
| high | 30 | 1.36% | -0.27% | -3.60% | 123.2 / 123.5 | 1.59% | 1.48% | 5.81% |
<!-- end: match -->

## Spread of full-scale current

Code 31 over the three corners and -40, 27 and 105 C at each, both channels (the wakeup bench's
final current, extracted core, `make characterise`). The LSB follows 1/R of the kit resistor and
the mobility, as constant gm asks, so the full scale spreads while the biased block's gm does not
(gm tracking above).

<!-- generated: fs_spread (docs/datasheet.py) -->
| range | least (uA) | where | greatest (uA) | where | tt, 27 C (uA), A / B | spread about tt, 27 C |
|---|---|---|---|---|---|---|
| low | 9.196 | ss_cold, -40 C, A | 27.14 | ff_hot, 105 C, A | 15.42 / 15.42 | -40% / +76% |
| high | 73.56 | ss_cold, -40 C, A | 212.7 | ff_hot, 105 C, A | 123.3 / 123.3 | -40% / +73% |
<!-- end: fs_spread -->

![full scale against temperature](datasheet_fs_temp.png)

## Area

<!-- generated: area (docs/datasheet.py) -->
| part | area (um²) | source |
|---|---|---|
| dac_core, drawn (bounding box), x 2 | 4355 each, 8710 in all | lvs figure dac_core.area_um2, CI run |
| bmref, startup, biasgen, steer x 2, pdpark: not drawn | 508 gate + 145 resistor | sum of W x L of their devices in spice/, times their instances (a lower bound, no layout) |
<!-- end: area -->

Only dac_core is drawn. The other blocks have no layout yet, so the IP's area is not known; the
sum of their devices' areas above is a floor, not an estimate of their layout.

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
constants below are model/viobiasdac_corners.svh, written by the model bench from the CI run; the
times to 1% are the model's equations at code 31 against the model bench's transistors at
`make characterise` (A's cold wake, B's warm wake; extracted core), and agreement is its
shipped_err_pct_fs (largest |model - transistors| over all 64 codes of each channel, in % of that
range's full scale). Where the transistors rise fast and then tail, the fit gives no dead time and
a time constant that keeps the time to 1%: the model then reaches 90% later than the transistors
do.

<!-- generated: model (docs/datasheet.py) -->
| corner | range | LSB (nA) | offset (nA) | power-down (nA) | dead time (ns) | time constant, cold (ns) | time constant, warm (ns) | cold wake to 1%, model / transistors (us) | warm wake to 1%, model / transistors (us) | agreement, A / B, worse range (% FS) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | low | 497 | 13.4 | 11.7 | 0 | 131 | 50.4 | 0.604 / 0.604 | 0.232 / 0.232 | 0.0468 / 0.0468 |
| tt | high | 3976 | 21.1 | 11.9 | 0 | 130 | 47.5 | 0.599 / 0.599 | 0.219 / 0.219 | 0.0468 / 0.0468 |
| ss_cold | low | 296.7 | 0.0597 | 0.0448 | 62.6 | 168 | 64.7 | 0.837 / 0.837 | 0.298 / 0.298 | 0.0432 / 0.0432 |
| ss_cold | high | 2373 | 0.105 | 0.0462 | 51 | 169 | 59.1 | 0.832 / 0.832 | 0.272 / 0.272 | 0.0432 / 0.0432 |
| ff_hot | low | 853.4 | 678 | 630 | 0 | 129 | 45.7 | 0.59 / 0.59 | 0.209 / 0.209 | 0.199 / 0.199 |
| ff_hot | high | 6830 | 969 | 635 | 0 | 127 | 43.8 | 0.586 / 0.586 | 0.202 / 0.202 | 0.199 / 0.199 |
<!-- end: model -->
