# viobiasdac datasheet

viobiasdac is a 5-bit, two-range bias-current sink for IHP SG13G2 (sg13_lv MOS only). It sinks
code x LSB from the diode-connected device of the analog block it biases: 0.5 uA per LSB in the
low range and 4 uA in the high range at typical, following constant gm away from typical. It
powers down with the blocks it biases and, on release, starts its own reference and settles to
1% of the output current in under 1 us at every corner.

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
capacitance), the rest schematic. Schematic: all six blocks schematic, dac_core with its wire-load
estimates removed as in its netlist. No figure in this file comes from the model unless it says so.

<!-- generated: sources (docs/datasheet.py) -->
<!-- end: sources -->

`make characterise` runs every bench once at each corner with `signoff sim`, on both netlists, with
no mismatch; `make datasheet CI=...` reads those runs, the CI run's mismatch samples and the model
constants, and writes the tables and plots here.

## Results per corner

Figures of `make characterise` (no mismatch). The code-0 current at ff_hot is the off cells'
leakage at 105 C; the model carries it as its offset.

<!-- generated: per_corner (docs/datasheet.py) -->
<!-- end: per_corner -->

## Wake-up

Power-down released with code 31, time from PD's 50% point, each corner at its own temperature
(`make characterise`). "output 10%" is the last rise through 10% of the final current; "VBP within
10%" the reference's start; the cascode and gate lines are the selected range's.

<!-- generated: wakeup (docs/datasheet.py) -->
<!-- end: wakeup -->

Time to 1% over temperature, extracted core (`make characterise`):

<!-- generated: wakeup_temp (docs/datasheet.py) -->
<!-- end: wakeup_temp -->

![wake-up at three corners](datasheet_wakeup.png)

Wake-up at code 31 on the extracted core, from the model bench's transient at each corner
(`make characterise`), with the model's dead time and exponential from the committed constants
dashed. The grey band is ±1%.

## Linearity and mismatch

From the CI run: the dnl bench's 30 fixed-seed mismatch samples at each corner and range,
extracted core. DNL and INL are in end-point LSB; sigma/mean is over the 30 samples.

<!-- generated: mismatch (docs/datasheet.py) -->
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
<!-- end: fs_spread -->

![full scale against temperature](datasheet_fs_temp.png)

## Area

<!-- generated: area (docs/datasheet.py) -->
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
<!-- end: model -->
