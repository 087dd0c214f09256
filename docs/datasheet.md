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
Not generated yet for version 2 (`make datasheet`).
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
Not generated yet for version 2 (`make datasheet`).
<!-- end: per_corner -->

Full-scale current over the master's current, over 31/16 (low range) or 31/2 (high range), each
channel with its core extracted: the CI run's dac_core configuration (core_gain bench; A in one
range and B in the other). The code-0 leakage at ff_hot counts in it.

<!-- generated: core_gain (docs/datasheet.py) -->
Not generated yet for version 2 (`make datasheet`).
<!-- end: core_gain -->

## Supply current

Current into VDD apart from the delivered outputs, which the loads' own source carries
(`make characterise`; supply and pd benches). The specification bounds it at typical (20 uA) with
both channels awake, and with both asleep at ff_hot (300 nA, outputs held at 0.7 V). A channel
asleep while the other runs keeps its leg flowing into its master, so the supply current hardly
falls: that is what makes its wake a warm one.

<!-- generated: supply (docs/datasheet.py) -->
Not generated yet for version 2 (`make datasheet`).
<!-- end: supply -->

## Wake-up

### Cold wake

Both channels released together after a run and a sleep of both, every code 31, time from PD's
50% point, each corner at its own temperature (`make characterise`; wakeup bench). "output 10%"
is the last rise through 10% of the final current; "VBP within 10%" the reference's start; the
cascode and gate lines are the channel's selected range's.

<!-- generated: wakeup (docs/datasheet.py) -->
Not generated yet for version 2 (`make datasheet`).
<!-- end: wakeup -->

Time to 1% over temperature, extracted core (`make characterise`), A / B:

<!-- generated: wakeup_temp (docs/datasheet.py) -->
Not generated yet for version 2 (`make datasheet`).
<!-- end: wakeup_temp -->

![wake-up at three corners](datasheet_wakeup.png)

The model bench's transients at each corner, extracted core (`make characterise`): top, A's cold
wake (the reference asleep until PD_A falls); bottom, B's warm wake (A running). The model's
curves from the committed constants are dashed; the grey band is ±1%.

### Warm wake

B released while A runs at full scale in the other range, each corner at its own temperature
(`make characterise`; wake_warm bench). "A moved" is A's peak deviation after B's release.

<!-- generated: wake_warm (docs/datasheet.py) -->
Not generated yet for version 2 (`make datasheet`).
<!-- end: wake_warm -->

## Start-up under mismatch

From the CI run, extracted core, 30 fixed-seed mismatch samples: the start bench (a 10 ns supply
ramp, then a PD release of both channels after a run and a sleep; A low, B high, code 31) at
ss_cold and ff_hot, where the start-up is slowest and fastest; and the overshoot bench (both
channels in the high range, released after a run and a sleep) at ff_hot and -40 C, where the
overshoot is largest. The injector must fire once an event. The same benches without mismatch,
and the start-up ratios after 10 ns and 100 us ramps, are in the per-corner table.

<!-- generated: start_samples (docs/datasheet.py) -->
Not generated yet for version 2 (`make datasheet`).
<!-- end: start_samples -->

## Crosstalk

One channel (the victim) at full scale in the named range while the other wakes in the high range,
toggles its range and back, steps its code 31-0-31 and sleeps; the peak deviation of the victim
over those six events in % of its current, and the time until it is back within 1% for good.
Each channel is the victim in turn. The nodes are the worst of both roles (`make characterise`;
xtalk bench). The other channel waking in the low range, and the crossings, are `make xtalk`'s.

<!-- generated: xtalk (docs/datasheet.py) -->
Not generated yet for version 2 (`make datasheet`).
<!-- end: xtalk -->

## Linearity and mismatch

From the CI run: the dnl bench's 30 fixed-seed mismatch samples at each corner and range,
extracted core. DNL and INL are in end-point LSB; sigma/mean is over the samples. Most of the
full scale's spread is the reference's (I_REF column: its beta multiplier's own mismatch); the unit
cell's sigma(I)/I is not measured on its own, and DNL, which it sets, is the figure the
specification bounds.

<!-- generated: mismatch (docs/datasheet.py) -->
Not generated yet for version 2 (`make datasheet`).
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
Not generated yet for version 2 (`make datasheet`).
<!-- end: match -->

## Spread of full-scale current

Code 31 over the three corners and -40, 27 and 105 C at each, both channels (the wakeup bench's
final current, extracted core, `make characterise`). The LSB follows 1/R of the kit resistor and
the mobility, as constant gm asks, so the full scale spreads while the biased block's gm does not
(gm tracking above).

<!-- generated: fs_spread (docs/datasheet.py) -->
Not generated yet for version 2 (`make datasheet`).
<!-- end: fs_spread -->

![full scale against temperature](datasheet_fs_temp.png)

## Area

<!-- generated: area (docs/datasheet.py) -->
Not generated yet for version 2 (`make datasheet`).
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
Not generated yet for version 2 (`make datasheet`).
<!-- end: model -->
