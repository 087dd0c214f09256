# viobiasdac datasheet

viobiasdac is a 5-bit, two-range bias-current sink for IHP SG13G2 (sg13_lv MOS only). It sinks
code x LSB from the diode-connected device of the analog block it biases: 0.5 uA per LSB in the
low range and 4 uA in the high range at typical, following constant gm away from typical. It
powers down with the blocks it biases and, on release, starts its own reference and settles to
1% of the output current in under 1 us at every corner and temperature (0.877 us at worst: ss
process, 1.08 V, 105 C, low range; wakeup row of the CI run, extracted core).

- Reference: a self-biased delta-Vov beta multiplier with a kit rppd resistor, so the LSB tracks
  1/R and the biased block's gm stays constant over process and temperature.
- Output: two binary-weighted arrays of 31 cascoded unit cells each, one per range, with their
  own masters; code switches act on the source-device gates, the unselected array's cascode line
  is parked.
- Power-down: every gate line parked at a rail; the supply draws leakage only.
- dac_core (both arrays and masters) is drawn and every extracted figure below simulates it as
  extracted from its layout (wiring capacitance); the other five blocks are schematics with
  junction areas in both columns.

## Pins

`.subckt viobiasdac VDD VSS IOUT D4 D3 D2 D1 D0 RANGE PD`

| pin | kind | meaning |
|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V; VSS is the substrate |
| IOUT | analog, sinks | into the load's diode; output node 0.35 V to 0.7 V |
| D4..D0 | static CMOS in | code, D4 the MSB |
| RANGE | static CMOS in | 0: low range (LSB 0.5 uA at tt); 1: high range (4 uA) |
| PD | static CMOS in | 1: power-down, every line parked, IOUT off; 0: on |

Drive every input to a rail. With PD = 1 the lines stay parked whatever the other inputs do.

## Operating range and conditions

| item | range |
|---|---|
| supply VDD | 1.08-1.32 V |
| temperature | -40 to 105 C |
| devices | sg13_lv_nmos, sg13_lv_pmos, rppd (kit) |
| load on IOUT in every bench | diode-connected sg13_lv_pmos, L = 1 um, W = 8 um (low range) or 64 um in 8 fingers (high), 2 pF to VSS, fed from its own source at VDD |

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
- characterisation: `make characterise` at commit e54a263 (2026-12-25)
- CI run: `signoff run` in `make test` of a clone at commit e54a263 (2026-12-25)
<!-- end: sources -->

`make characterise` runs every bench once at each corner with `signoff sim`, on both netlists, with
no mismatch; `make datasheet CIRUN=...` (docs/datasheet.py) reads those runs, the CI run's mismatch
samples and area, and the model constants, and writes the tables marked as generated and the
plots datasheet_*.png. Both ran in the clone that CI ran in.

## Results per corner

Figures of `make characterise` (no mismatch). Each bench runs here at all three corners, also
where the specification holds its row at one: supply current is bounded at typical (20 uA) and
follows I_REF elsewhere; compliance is bounded at ss_cold (2%); power-down current at ff_hot
(300 nA). The code-0 current at ff_hot is the off cells' leakage at 105 C; the model carries it as
its offset. The supply current excludes the delivered output, which the load's own source carries.

<!-- generated: per_corner (docs/datasheet.py) -->
| figure | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted |
|---|---|---|---|---|---|---|
| full scale, low range (uA) | 15.4 | 15.4 | 9.4 | 9.4 | 26.9 | 26.9 |
| full scale, high range (uA) | 123 | 123 | 75.1 | 75.1 | 211 | 211 |
| LSB, low range (nA, end points) | 498 | 498 | 303 | 303 | 847 | 847 |
| LSB, high range (nA, end points) | 3978 | 3978 | 2422 | 2422 | 6763 | 6763 |
| range ratio | 7.99 | 7.99 | 7.99 | 7.99 | 7.82 | 7.82 |
| code-0 current, low range (nA) | 13.5 | 13.4 | 0.118 | 0.111 | 679 | 679 |
| code-0 current, high range (nA) | 21.5 | 21.5 | 0.334 | 0.342 | 975 | 975 |
| code-0 current, low range (LSB) | 0.0271 | 0.027 | 0.000391 | 0.000366 | 0.781 | 0.781 |
| code-0 current, high range (LSB) | 0.0054 | 0.00539 | 0.000138 | 0.000141 | 0.144 | 0.143 |
| worst abs DNL, low range, no mismatch (LSB) | 0.00127 | 0.00129 | 0.00162 | 0.00162 | 0.00559 | 0.0056 |
| worst abs DNL, high range, no mismatch (LSB) | 0.00263 | 0.00263 | 0.00264 | 0.00264 | 0.00832 | 0.00832 |
| worst abs INL, low range, no mismatch (LSB) | 0.0084 | 0.00842 | 0.00835 | 0.00835 | 0.0336 | 0.0336 |
| worst abs INL, high range, no mismatch (LSB) | 0.014 | 0.014 | 0.0134 | 0.0134 | 0.0492 | 0.0491 |
| supply current, worst of codes 0/31 and ranges (uA) | 16 | 16 | 9.73 | 9.73 | 27.3 | 27.3 |
| power-down supply current, worst of codes 0/31 and ranges (nA) | 1.35 | 1.35 | 0.163 | 0.163 | 43.3 | 43.3 |
| compliance, high range, 0.7 V to 0.35 V (%) | 0.584 | 0.584 | 0.964 | 0.964 | 1.94 | 1.94 |
| I_REF (uA) | 0.989 | 0.989 | 0.604 | 0.604 | 1.68 | 1.68 |
| reference loop gain, peak | 0.6 | 0.6 | 0.593 | 0.593 | 0.615 | 0.615 |
| full-scale change 1.08-1.32 V, low range (%) | 6.09 | 6.09 | 7.83 | 7.83 | 5.84 | 5.84 |
| full-scale change 1.08-1.32 V, high range (%) | 6.23 | 6.23 | 8.04 | 8.04 | 6.1 | 6.1 |
| I_REF change 1.08-1.32 V (%) | 6.02 | 6.02 | 7.6 | 7.6 | 5.35 | 5.35 |
| model agreement, worst of codes and ranges (% of full scale) | 0.0451 | 0.0451 | 0.0432 | 0.0432 | 0.158 | 0.158 |
| gm tracking at the corner's temperature, low range | 1 | 1 | 0.943 | 0.943 | 1.1 | 1.1 |
| gm tracking at the corner's temperature, high range | 1 | 1 | 0.943 | 0.943 | 1.09 | 1.09 |
| start-up, 10 ns supply ramp, low range: I(IOUT) over the steady value | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| start-up, 100 us supply ramp, low range: I(IOUT) over the steady value | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| start-up, 10 ns supply ramp, high range: I(IOUT) over the steady value | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| start-up, 100 us supply ramp, high range: I(IOUT) over the steady value | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
<!-- end: per_corner -->

## Wake-up

Power-down released with code 31, time from PD's 50% point, each corner at its own temperature
(`make characterise`). "output 10%" is the last rise through 10% of the final current; "VBP within
10%" the reference's start; the cascode and gate lines are the selected range's.

<!-- generated: wakeup (docs/datasheet.py) -->
| corner | range | netlist | to 1% (us) | output 10% (us) | VBP within 10% (us) | cascode line 99% (us) | gate line 99% (us) | overshoot (x final) |
|---|---|---|---|---|---|---|---|---|
| tt | low | schematic | 0.615 | 0.0618 | 0.0157 | 0.322 | 0.405 | 1.000 |
| tt | low | extracted | 0.619 | 0.0645 | 0.0152 | 0.327 | 0.408 | 1.000 |
| tt | high | schematic | 0.603 | 0.0462 | 0.0151 | 0.337 | 0.392 | 1.000 |
| tt | high | extracted | 0.605 | 0.0501 | 0.015 | 0.34 | 0.394 | 1.000 |
| ss_cold | low | schematic | 0.779 | 0.111 | 0.0171 | 0.372 | 0.477 | 1.000 |
| ss_cold | low | extracted | 0.787 | 0.116 | 0.0169 | 0.38 | 0.482 | 1.000 |
| ss_cold | high | schematic | 0.772 | 0.0878 | 0.0169 | 0.393 | 0.464 | 1.000 |
| ss_cold | high | extracted | 0.775 | 0.0955 | 0.0169 | 0.398 | 0.468 | 1.000 |
| ff_hot | low | schematic | 0.574 | 0.0408 | 0.0276 | 0.375 | 0.441 | 1.000 |
| ff_hot | low | extracted | 0.578 | 0.0425 | 0.0275 | 0.378 | 0.444 | 1.000 |
| ff_hot | high | schematic | 0.561 | 0.0306 | 0.0271 | 0.385 | 0.424 | 1.000 |
| ff_hot | high | extracted | 0.562 | 0.0327 | 0.0268 | 0.387 | 0.425 | 1.000 |
<!-- end: wakeup -->

Time to 1% over temperature, extracted core (`make characterise`):

<!-- generated: wakeup_temp (docs/datasheet.py) -->
| corner | range | -40 C (us) | 27 C (us) | 105 C (us) |
|---|---|---|---|---|
| tt | low | 0.469 | 0.619 | 0.716 |
| tt | high | 0.46 | 0.605 | 0.699 |
| ss_cold | low | 0.787 | 0.816 | 0.877 |
| ss_cold | high | 0.775 | 0.803 | 0.862 |
| ff_hot | low | 0.406 | 0.378 | 0.578 |
| ff_hot | high | 0.389 | 0.367 | 0.562 |
<!-- end: wakeup_temp -->

![wake-up at three corners](datasheet_wakeup.png)

Wake-up at code 31 on the extracted core, from the model bench's transient at each corner
(`make characterise`), with the model's dead time and exponential from the committed constants
dashed. The grey band is ±1%.

## Linearity and mismatch

From the CI run: the dnl bench's 30 fixed-seed mismatch samples at each corner and range,
extracted core. DNL and INL are in end-point LSB; sigma/mean is over the 30 samples. Most of the
full scale's spread is the reference's (I_REF column: its beta multiplier's own mismatch); the unit
cell's sigma(I)/I is not measured on its own, and DNL, which it sets, is the figure the
specification bounds.

<!-- generated: mismatch (docs/datasheet.py) -->
| corner | range | samples | worst abs DNL (LSB) | worst abs INL (LSB) | full scale, mean (uA) | full scale, sigma/mean | I_REF, sigma/mean |
|---|---|---|---|---|---|---|---|
| tt | low | 30 | 0.181 | 0.0992 | 15.3 | 3.87% | 4.84% |
| tt | high | 30 | 0.133 | 0.111 | 122.4 | 3.85% | 4.84% |
| ss_cold | low | 30 | 0.268 | 0.145 | 9.28 | 5.38% | 6.76% |
| ss_cold | high | 30 | 0.19 | 0.152 | 74.26 | 5.33% | 6.76% |
| ff_hot | low | 30 | 0.117 | 0.0964 | 26.77 | 2.81% | 3.55% |
| ff_hot | high | 30 | 0.0821 | 0.106 | 209.5 | 2.81% | 3.55% |
<!-- end: mismatch -->

![DNL and INL against code](datasheet_dnl_inl.png)

DNL and INL against code with no mismatch, extracted core, from the model bench's code sweeps
(`make characterise`).

## Spread of full-scale current

Code 31 over the three corners and -40, 27 and 105 C at each (the wakeup bench's final current,
extracted core, `make characterise`). The LSB follows 1/R of the kit resistor and the mobility, as
constant gm asks, so the full scale spreads while the biased block's gm does not (gm tracking
above).

<!-- generated: fs_spread (docs/datasheet.py) -->
| range | least (uA) | where | greatest (uA) | where | tt, 27 C (uA) | spread about tt, 27 C |
|---|---|---|---|---|---|---|
| low | 9.401 | ss_cold, -40 C | 26.94 | ff_hot, 105 C | 15.44 | -39% / +74% |
| high | 75.09 | ss_cold, -40 C | 210.6 | ff_hot, 105 C | 123.3 | -39% / +71% |
<!-- end: fs_spread -->

![full scale against temperature](datasheet_fs_temp.png)

## Area

<!-- generated: area (docs/datasheet.py) -->
| part | area (um²) | source |
|---|---|---|
| dac_core, drawn (bounding box) | 4355 | lvs figure dac_core.area_um2, CI run |
| bmref, startup, biasgen, steer, pdpark: not drawn | 131 gate + 145 resistor | sum of W x L of their devices in spice/ (a lower bound, no layout) |
<!-- end: area -->

Only dac_core is drawn. The other five blocks have no layout yet, so the IP's area is not known;
the sum of their devices' areas above is a floor, not an estimate of their layout.

![dac_core layout](dac_core_layout.png)

## Real-number model

model/viobiasdac.sv, for chip simulations in any SystemVerilog simulator that takes real ports
(checked in Icarus Verilog 13, `iverilog -g2012`):

    IOUT = offset(RANGE) + code x LSB(RANGE)                      awake, settled
    IOUT = I_PD(RANGE)                                            PD = 1, at once
    IOUT(t) = final + (I_PD - final) exp(-(t - t_PD - t_d)/tau)   after PD falls, past the dead time t_d
    IOUT(t) = new + (old - new) exp(-(t - t_change)/tau)          after a code or range change

An x or z on any input makes IOUT NaN and reports an error. Choose the corner with the parameter
CORNER ("tt", "ss_cold" or "ff_hot"); the output is updated every STEP_NS (10 ns) while settling.
The constants below are model/viobiasdac_corners.svh, written by the model bench from the CI run;
agreement is the model bench's shipped_err_pct_fs at `make characterise` (largest |model -
transistors| over all 64 codes, in % of that range's full scale; extracted core). Where the
transistors rise fast and then tail, the fit gives no dead time and a time constant that keeps the
time to 1%: the model then reaches 90% later than the transistors do.

<!-- generated: model (docs/datasheet.py) -->
| corner | range | LSB (nA) | offset (nA) | power-down (nA) | dead time (ns) | time constant (ns) | to 1%, model (us) | to 1%, transistors (us) | agreement, worse range (% FS) |
|---|---|---|---|---|---|---|---|---|---|
| tt | low | 497.5 | 13.5 | 11.7 | 0 | 134 | 0.619 | 0.619 | 0.0451 |
| tt | high | 3978 | 21.5 | 11.9 | 0 | 131 | 0.605 | 0.605 | 0.0451 |
| ss_cold | low | 303.3 | 0.06 | 0.0448 | 40.6 | 162 | 0.787 | 0.786 | 0.0432 |
| ss_cold | high | 2422 | 0.107 | 0.0462 | 20.3 | 164 | 0.775 | 0.775 | 0.0432 |
| ff_hot | low | 847 | 679 | 630 | 0 | 126 | 0.578 | 0.578 | 0.158 |
| ff_hot | high | 6763 | 975 | 635 | 0 | 122 | 0.562 | 0.562 | 0.158 |
<!-- end: model -->
