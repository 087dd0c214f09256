# viobiasdac

viobiasdac is a two-channel, 5-bit, two-range bias-current DAC for IHP SG13G2 (sg13_lv MOS,
1.08-1.32 V, -40 to 105 C). Each channel (A, B) is coded on its own pins and sinks code x LSB from
the diode of the analog block it biases: 0.5 uA per LSB (15.5 uA full scale) in the low range and
4 uA per LSB (124 uA) in the high range. Both channels hang on one self-biased constant-gm
reference, so the reference's spread drops out of the difference between their currents. The
reference runs while either channel is awake; with both asleep every gate line is parked at a rail
and the IP draws leakage only. A channel woken from that state starts the reference itself and
settles to 1% within 3 us (a cold wake); a channel woken while the other runs only charges its
own lines (a warm wake). One channel's wake, sleep, code or range change moves the other's output
by at most 3% (the project's xtalk row). The circuit is hand-written SPICE; dac_core, the two
arrays and their masters, is drawn (layout/dac_core.py) and instanced once per channel, as is
steer (layout/steer.py); pdpark is drawn (layout/pdpark.py); and every row is simulated with these
three extracted from their layouts, the other blocks as schematics. A real-number
SystemVerilog model (model/) carries constants taken from the corner runs, and
docs/datasheet.md gives the figures per corner and per channel.

## Block diagram

```
 PD_A, PD_B ──▶ pdpark: PD_REF = PD_A AND PD_B; parks VBP at VDD and VBN at VSS while PD_REF = 1
                    │ PD_REF
 ┌─────────┐ VBN ┌──▼───────────┐ VBP ┌──────────────┐ IM_A ┌──────────────────┐ GL GH GL4..0 GH4..0 ┌──────────────┐
 │ startup │◀────┤ bmref        ├────▶│ biasgen      ├─────▶│ steer A          ├───────────────────▶│ dac_core A   ├──▶ IOUT_A
 │ balance ├────▶│ MN1, MN2=4x, │     │ two cascoded │      │ D4_A..D0_A       │      VCL VCH       │ 2 x 31 cells │
 │ sensor, │◀ISU─┤ copy finger, │     │ PMOS legs,   │      │ RANGE_A PD_A     │                    │ two masters  │
 │ injector│ inj │ R, MP1, MP2  │     │              │      │                  │                    │              │
 └─────────┘     └──────────────┘     │ 8 I_REF each │      └──────────────────┘                    └──────────────┘
                                      │              │ IM_B ┌──────────────────┐ GL GH GL4..0 GH4..0 ┌──────────────┐
                                      │              ├─────▶│ steer B          ├───────────────────▶│ dac_core B   ├──▶ IOUT_B
                                      └──────────────┘      │ D4_B..D0_B       │      VCL VCH       │ 2 x 31 cells │
                                                            │ RANGE_B PD_B     │                    │ two masters  │
                                                            └──────────────────┘                    └──────────────┘
```

- bmref (spice/bmref.sp): delta-Vov beta multiplier, MN2 = 4 x MN1 (L 4 um) with a 10-segment
  rppd resistor (about 118 kOhm at tt) in its source, and one more finger of MN2's geometry on
  MN2's source, the start-up's copy finger, whose drain goes to the start-up: it carries a quarter
  of what MN2 demands from VBP at any current. In the square law gm(MN1) = 1/R, so the currents
  follow constant gm. MP1, MP2 and the legs are 1.4 um squares, half the gate of version 2, so
  that the loop's own settling is twice as fast. Its PD is PD_REF.
- startup (spice/startup.sp): a balance sensor, not a level detector: the copy finger (what the
  NMOS pair demands) against a PMOS copy of MP1 (what the PMOS side supplies), both at node ISU;
  while the pair demands more than about 1.1-1.2 x what MP1 gives, a diode takes the excess and
  mirrors it 6 x into an injector that pulls VBP down through MP1's diode, and 0.5 x into VBN;
  a copy of MP1 at 1/13 sinks the injector's gate, so that the pulse ends with the sensor
  (docs/failures.md, entry 57). The injection is meant to fade as the loop nears its point and
  stop below it, so that the loop finishes by itself and its current only rises; in mismatch
  samples whose copies trip late it overshoots and falls back (start_fallback, signoff/pending). The ratio I_n / I_p is 4 at zero current and 1 at the
  point for a strong- or a weak-inversion pair alike; on a trial weak pair the injector still
  ends and stays off, but the landing is 1.2-1.3 x (docs/failures.md, entry 53). A seed lifts VBN
  from zero until MP1 conducts; its 10 um devices stay on and short switches gate them, since a
  PD edge on their gates drove a node to -6.8 V (entry 54). Nothing conducts in power-down, and
  a PMOS on PD_REF's complement parks ISU at VDD.
- biasgen (spice/biasgen.sp): one PMOS leg per channel from VBP (8 I_REF each, IM_A and IM_B),
  flowing whenever the reference runs. Each leg has a PMOS cascode with a gate bias of its own
  (I_REF/4), so that one channel's range or wake step, which drops its leg's drain by about
  0.6 V, does not reach VBP through the leg's overlap capacitance (xtalk bench, dac_core extracted,
  docs/failures.md, entry 31). In power-down a PMOS on PD_REF's complement parks each cascode's
  gate at VDD.
- steer (spice/steer.sp, typed out by spice/gen_steer.py), one per channel: input logic; IM into
  the low or the high master's cascode line (VCL or VCH), which feeds the master's gate line
  (GL or GH) through a weak-inversion NMOS diode, so the cascode bias is the master's own and
  falls with temperature (entry 34); the unselected master parked; each bit's source-gate line
  joined to its master's gate line or parked. A channel's PD forces its code to 0 and nothing
  else.
- pdpark (spice/pdpark.sp): PD_REF = PD_A AND PD_B and its complement; parks VBP at VDD and VBN
  at VSS while both channels sleep.
- dac_core (spice/dac_core.sp, typed out by spice/gen_dac_core.py; drawn by layout/dac_core.py),
  one per channel: two binary-weighted arrays of 31 wide-swing cascode cells each, of equal gate
  area (low unit 1.12/9 um, high unit 3.18/3.18 um, 10.1 um² each), with masters of 16 low
  units and 2 high units; the masters' cascodes are wider (0.63 um for 0.5 um low, 4.8 um for
  4 um high) so that the master's stack node sits at the cells'. Every cell is its own instance.
- viobiasdac (spice/viobiasdac.sp): the top level; viobiasdac_taps is the same wiring with VBP,
  MP2's gate and each leg's drain and steer input brought out, so that the loop-gain, core-gain
  and margins benches instance the blocks from one place.

The sizes and leg currents (in units of I_REF) in the diagram and the list are the design's own;
no figure there is measured unless it names its run.

## Floorplan and wire loads

dac_core, steer and pdpark are drawn; the other blocks are schematics. So that the start-up and every row see
the wiring the drawn IP will add, the top level (spice/viobiasdac.sp) and biasgen carry estimated
wire loads: plain capacitors to VSS, each marked "estimate", sized from the floorplan below. They
stay until the blocks and the top are drawn and extracted.

```
 y (um)
 86 ┌──────────────────────────────┬──────────┐
    │ dac_core A (120.5 x 36.1)    │ steer A  │
 50 ├──────────────────────────────┴──────────┤
    │ reference strip: bmref, biasgen,        │
    │ startup, pdpark (160.5 x 14)            │
 36 ├──────────────────────────────┬──────────┤
    │ dac_core B (120.5 x 36.1)    │ steer B  │
  0 └──────────────────────────────┴──────────┘
    0                            120.5      160.5 x (um)
```

- Whole IP about 160.5 x 86 um (13,800 um²); each steer 40 x 36 um beside its core (drawn, it is
  36.5 x 41.5 um: 5.5 um taller than its core, which the estimates below do not yet count), its range
  slice next to the reference strip; the masters' lines leave the steer down the core's side to
  the core's Metal2 buses.
- Metal: 0.2 um Metal2 at 0.2 fF/um, the kit's extraction figures for Metal2 over substrate
  (0.018 fF/um² and 0.035 fF/um a side, about 0.07 fF/um for a 0.2 um line) plus a neighbour at
  0.3 um on either side.

| net | route | length (um) | load (fF) |
|---|---|---|---|
| VBP | MP1, MP2, the legs, the start-up and the VBP park, along the reference strip | 60 | 12 |
| VBN | MN1, MN2, the legs' cascode biases, the start-up and the VBN park | 60 | 12 |
| PD_REF (pdr) | pdpark to bmref, startup, biasgen and both steers' range slices | 110 | 22 |
| PD_REF complement (pdr_n) | pdpark to bmref, startup, biasgen | 60 | 12 |
| IM_A, IM_B | a leg to its steer's range slice | 25 each | 5 each |
| PD_A, PD_B | pin to its steer's five bit slices and to pdpark | 100 each | 20 each |
| GL, GH (each channel) | across the five bit slices and down the core's side | 60 each | 12 each |
| VCL, VCH (each channel) | range slice to the core's lower bus | 20 each | 4 each |
| GL4..GL0, GH4..GH0 (each channel) | a bit slice to the core's bus | 25 each | 5 each |
| ISU | bmref's copy finger to the start-up's sensor | 20 | 4 |
| bmref s2 (inside) | MN2's and the copy finger's sources to the resistor | 15 | 3 |
| biasgen la, lb (inside) | across the interdigitated legs | 25 each | 5 each |
| biasgen vca, vcb (inside) | bias diode to cascode gate | 10 each | 2 each |

The lines inside the core are in its extraction (589 fF of wiring). The start deck adds 1 pF more
on VBP (to VDD, and apart to VSS) and 0.2 pF on VBN as a margin over these estimates
(start_load rows, `make start-load`).

## Layout of dac_core

![dac_core layout](docs/dac_core_layout.png)

docs/dac_core_layout.png is generated by layout/plot_layout.py from build/gds/dac_core.gds
(`make layout-png`). layout/dac_core.py (`make gds`) draws the core from the kit's SG13_dev nmos
and ptap1 PCells, and takes the cell list with each cell's gate and drain nets from
spice/gen_dac_core.py, so a wiring slip in the generator reaches the schematic and the layout alike.

- Arrays: low on the left, 3 x 16 slots (47 cells and 1 dummy) in a ring of 36 dummy cells, slots
  11.9 x 1.86 um; high on the right, 6 x 6 slots (33 cells and 3 dummies) in a ring of 28, slots
  7.45 x 3.95 um. A slot is the source device beside its cascode, the stack node on Metal1; the
  master slots carry the wider master cascode. Every terminal of a dummy is on VSS.
- Common centroid: slots are taken in pairs point-symmetric about the array's centre; the pair
  nearest the centre holds bit 0 and a dummy, the next the master, and the rest are dealt in turn
  to the group furthest behind its share, so every group spans the array's radii alike.
- Wiring: each terminal by a Metal2 stub to a Metal3 track over its column (one track per net);
  tracks end on Metal2 buses above the array (IOUT, G4, G3, G2, shared by both arrays) and below it
  (VC, G, G0, G1, each array's own). Substrate ties: a ptap1 strip above and below each array
  under a 0.5 um Metal2 VSS bus. Ports are labelled on Metal2. Each cell's stack node carries its
  schematic name as a Metal1 label (x<cell>), so a bench can probe it on the extracted core
  (v(xcore.xlm0)); device probes (@n...) are renumbered by extraction and need the schematic.

Figures of the CI run's `signoff run signoff/dac_core.toml` (commit 10347e0; verdict SIGNOFF OPEN,
its one open row listed in signoff/pending) and of the layout script's own print (`make gds`, same run):

| figure | value | source |
|---|---|---|
| area (bounding box) | 4355 um² (120.5 x 36.1 um; budget 5,000) | lvs figure dac_core.area_um2 |
| DRC, kit deck, one thread | no violation (5 s) | drc |
| LVS | 160 devices and 16 ports match (1 s) | lvs |
| wiring capacitance | 589.4 fF | pex figure dac_core.wiring_fF |
| centroid offset from the array's centre | 0.000 um for the masters and bits 1-4; bit 0: 0.93 um (low), 4.22 um (high) | layout script |
| farthest N+ point from a substrate tie (LU.b, 20 um) | 16.68 um | layout script |
| least spacing beside wide lines | Metal2: 0.300 um beside the 0.5 um VSS buses (rule 0.24); no Metal3 line over 0.39 um; no Metal1 line over 0.3 um with a neighbour over a run above 1 um; no line over 10 um | layout script |
| core_gain, I(IOUT, code 31) / I(IM) over 31/16 or 31/2 (project row, 0.99-1.01), both instances | low / high range: 1.0008 / 1.0002 at tt, 0.9984 / 0.9982 at ss_cold, 1.0224 / 1.0018 at ff_hot | spec, extracted core |
| fault msb_drain_open (one MSB cell's drain strap off IOUT) | caught by lvs | faults |

core_gain misses at ff_hot in the low range alone (1.0224 on both channels): the code-0 leakage
at 105 C, which a full-scale gain over the master counts (signoff/pending; docs/review.md, RV-3;
docs/failures.md, entries 7, 12, 20 and 34). The core is drawn once; the top level instances it
per channel; steer and pdpark are drawn (below), and the rest of the IP (bmref, startup, biasgen)
is not drawn yet.

## Layout of pdpark

![pdpark layout](docs/pdpark_layout.png)

layout/pdpark.py (`make gds`) draws pdpark, the reference's PD logic and the parks of VBP and VBN,
from the kit's SG13_dev nmos, pmos and ptap1 PCells, with the drawing helpers it shares with steer
(layout/draw.py); docs/pdpark_layout.png is its picture (`make
layout-png`). It needs no matching, so it is drawn compact: the PMOS row (the NAND's pair, the
inverter's PMOS and the VBP park) in one NWell under a VDD rail with an N+ tie, the NMOS row below
over a ptap1 strip under the VSS rail, the three gate lines as poly columns between the rows, all
wiring on Metal1, ports labelled on Metal1. signoff/pdpark.toml checks it alone: DRC, LVS,
extraction, and two rows on the park bench (benches/park.sp), which drives pdpark with the reference
group (bmref, the start-up and the legs, schematics, and the wire-load estimates of their lines)
as its load.

Figures of `signoff run signoff/pdpark.toml` in the CI run of 1330acd (verdict SIGNOFF PASS; extracted pdpark, its load's
schematics with the parks of ISU and the legs' cascode gates) and
of the layout script's own print:

| figure | value | source |
|---|---|---|
| area (bounding box) | 22.6 um² (4.95 x 4.57 um) | lvs figure pdpark.area_um2 |
| DRC, kit deck | no violation | drc |
| LVS | 8 devices and 8 ports match | lvs |
| farthest N+ point from a substrate tie (LU.b, 20 um); farthest P+ point from a well tie (LU.a) | 0.83 um; 1.35 um | layout script |
| park_release: a channel's PD falling to the reference's PD and PDN at half the supply (project row, <= 5 ns) | 1.13 ns at ff_hot, 1.77 ns at ss_cold | spec, extracted pdpark |
| park_time: the later PD rising to VBP within 10% of VDD and VBN under 10% of its running value (project row, <= 50 ns) | 2.74 ns at ff_hot, 3.23 ns at ss_cold | spec, extracted pdpark |

The IP's rows simulate pdpark extracted (its layout key in signoff/viobiasdac.toml). The pd bench
no longer prints the VBP park device's own current among its contributors: extraction renumbers a
drawn block's devices.

## Layout of steer

![steer layout](docs/steer_layout.png)

layout/steer.py (`make gds`) draws one channel's steer; the top instances it once per channel. It
takes every device, with its size and nets, from spice/gen_steer.py, the generator of
spice/steer.sp, so a wiring slip in the generator reaches the schematic and the layout alike, and
it stops if a device is left out, sits in the wrong row or has the wrong bulk.

- Slices: five identical bit slices (input inverter, the NOR with PD, its inverter, the two
  transmission gates onto the bit's low and high lines, their parks) and the range slice, each a
  row of NMOS over its VSS rail and PMOS under its VDD rail with a routed Metal2 channel between;
  neighbouring rows are mirrored and share their rails. Device order and places come from a
  search for the fewest channel tracks: 6 tracks a bit row (6.55 um), 9 in the range row (8.05
  um).
- The two weak-inversion diodes (VCL's 120 um and VCH's 250 um, L 0.5 um) stand turned on the side
  that faces the core, with the masters' lines (GL, GH, VCL, VCH) and the bit lines pinned on that
  edge on Metal2; the digital inputs, IM and PDR on the far edge; PD, VDD and VSS on Metal3 at the
  top.
- Ties: a ptap1 strip under each VSS rail, an N+ strip in the well under each VDD rail.

Figures of `signoff run signoff/steer.toml` in the CI run of 1330acd (verdict SIGNOFF PASS; extracted steer, schematic core) and of
the layout script's own print:

| figure | value | source |
|---|---|---|
| area (bounding box) | 1514 um² (36.5 x 41.5 um; the floorplan's 40 x 36) | lvs figure steer.area_um2 |
| DRC, kit deck | no violation | drc |
| LVS | every device and all 25 ports match | lvs |
| farthest N+ point from a substrate tie (LU.b, 20 um); farthest P+ point from a well tie (LU.a) | 13.84 um (in the diodes); 1.36 um | layout script |
| least spacing beside wide lines | Metal1 0.645 um, Metal3 0.300 um beside lines over 0.3 / 0.39 um; none on Metal2 within 2 um; no line over 10 um | layout script |
| steer_bit: a code step 0 to 31, low range, to bit 4's and bit 0's lines within 1% of the master's line, one core as load (project row, <= 100 ns, a tenth of the warm wake's 1 us) | 24.0 ns at tt, 90.3 ns at ss_cold, 21.1 ns at ff_hot | spec, extracted steer, schematic core |
| a range change to bit 4's low line under 10% (printed, no row) | 7.6-10.2 ns | same runs |
| fault gl4_via_missing (bit 4's low line without the via from its switches) | caught by lvs | faults |

steer_bit is set by bit 4's transmission gates into 16 cells' gates at ss_cold, where their
overdrive is least (90 ns); bit 0's line is within 1% after 0.8-1.5 ns (`signoff sim
signoff/steer.toml steer --schematic`, all three corners). The bench (benches/steer.sp)
drives steer with an ideal 8 I_REF into IM and one dac_core schematic, its output held at 0.7 V.
The IP's rows simulate steer extracted (its layout key in signoff/viobiasdac.toml).

## Results

Every figure below is from the `signoff run signoff/viobiasdac.toml` that `make test` made in
`bash .ci/run` on a fresh clone of commit 1330acd, with an empty HOME ("the CI run" in this file;
docs/review.md and docs/failures.md name their own runs). Every row ran with dac_core, steer and
pdpark extracted from their layouts (wiring capacitance), the other blocks as schematics with the
floorplan's wire-load estimates; signoff's table says "met on the schematic" for such runs, since not every block is
drawn. Each bench prints its figure for both outputs in one run (A in the row's range, B in the
other, or both alike), so every row below holds on both channels. Corners: tt (tt, 1.2 V, 27 C),
ss_cold (ss, 1.08 V, -40 C, wcs passives), ff_hot (ff, 1.32 V, 105 C, bcs passives); the wakeup
and gm-tracking rows run each corner at -40, 27 and 105 C.

Verdicts: viobiasdac SIGNOFF OPEN, with five project rows on signoff/pending (cascode_lead,
start_landing, start_fallback, start_load_pulses, start_load_time), beside the parts not built
yet (the law pin, the other blocks' layouts, the top cell); every row of the specification's
locked list is met. dac_core SIGNOFF OPEN, with core_gain on signoff/pending; pdpark and steer
SIGNOFF PASS. Only SIGNOFF PASS is signed off: this version is not.

| row | limit | worst | where | state |
|---|---|---|---|---|
| wakeup (both channels woken together from a run and a 4 us sleep) | <= 3 us | 0.724 us (least 0.322) | ss_cold, high range, 105 C | met |
| wakeup_1us (stretch) | <= 1 us | 0.724 us | ss_cold, high range, 105 C | met after a 4 us sleep; fails after a sleep of both channels of a few tens of ns or less (ss_cold) |
| dnl (30 samples, both ranges, both channels) | <= 0.5 LSB | 0.287 LSB | ss_cold, high range, sample 5 | met |
| gm_tracking | 0.85-1.15 | 1.105 (least 0.934) | ff_hot, high range, 105 C | met |
| compliance (high range, both outputs) | <= 2 % | 0.641 % | ss_cold | met |
| supply_current (both at full scale, four range pairs, and code 0) | <= 20 uA | 19.04 uA | tt | met (the plan's 19 uA budget missed by 0.04 uA) |
| pd_current (both asleep) | <= 300 nA | 66.5 nA | ff_hot | met |
| gates_parked (project; both asleep, operating point) | 0 gate nets more than 2% of VDD from a rail | 0 of 108 | tt, ss_cold, ff_hot | met |
| model_agreement (each channel) | <= 2 % | 0.199 % (least 0.043) | ff_hot | met |
| fs_supply (stretch) | <= 3 % | 8.37 % | ss_cold | missed (stretch, gates nothing) |
| fs_typical | 0.97-1.03 | 1.0031-1.0036 | tt | met |
| range_ratio | 7.76-8.24 | 7.840 | ff_hot | met |
| startup_fast, startup_slow | 0.99-1.01 | 1.000 | all | met |
| ref_loop | <= 0.9 | 0.612 | ff_hot | met |
| gmr_typical (project) | 0.995-1.005 | 1.000 | tt | met |
| dnl_typical (project) | <= 0.5 LSB | 0.0027 LSB | tt | met |
| wakeup_overshoot (project) | <= 1.2 x final | 1.000 | all | met |
| cascode_lead (project) | >= 0 us | -0.0023 us | ff_hot, high range, 105 C | missed (signoff/pending) |
| ref_start (project) | <= 0.25 us | 0.208 us | ss_cold, high range, 105 C | met |
| model_shipped (project) | <= 2 % | 0.194 % | ff_hot | met |
| xtalk (project) | <= 3 % | 0.410 % | tt, running channel low | met |
| xtalk_1pct (project, stretch) | <= 1 % | 0.410 % | tt | met |
| xtalk_settle (project) | <= 0.2 us | 0 | all | met |
| ch_match (project, 30 samples, tt) | sigma <= 2 % | 1.69 % (low 1.18 %) | high range | met |
| ch_match_1pct (project, stretch) | sigma <= 1 % | 1.69 % | both ranges | missed (stretch) |
| ch_gain_a, ch_gain_b (project, stretch; I_x / I_REF) | sigma/mean <= 2 % | 1.93 %, 2.10 % | tt, high range | A met, B missed (stretch) |
| overshoot_samples (project, 30 samples) | <= 1.2 x final | 1.052 | ff_hot, -40 C, sample 26 | met |
| legs_parked (project, 30 samples) | <= 1 x VDD | 0.442 | ff_hot, -40 C | met |
| start_pulses (project, 30 samples, both events) | 1 an event | 1 in all 120 events | ss_cold and ff_hot | met |
| start_time (project, 30 samples) | <= 1 us | 0.677 us (least 0.423) | ss_cold, sample 18 | met |
| start_landing (project, 30 samples) | >= 0.5 | 0.468 (3 of 120 events under 0.5; greatest 1.53) | ff_hot, sample 5, supply ramp | missed (signoff/pending) |
| start_fallback (project, 30 samples) | <= 5 % | 52.6 % (18 of 120 events over 5 %) | ss_cold, sample 26 | missed (signoff/pending) |
| start_inj_off (project, 30 samples) | <= 0.1 % of I_REF | 0.093 % | ff_hot, sample 2 | met |
| start_load_pulses (project; 1 pF more on VBP to VSS, 0.2 pF on VBN) | 1 an event | 0 on the supply ramp, 1 on the release | ss_cold | missed (signoff/pending) |
| start_load_time (project, same case) | <= 1.5 us | 1.782 us | ss_cold | missed (signoff/pending) |
| wake_warm (project) | <= 1 us | 0.309 us (least 0.218) | ss_cold | met |

Planted faults, all caught in the same run: bit3_on_gl2 by dnl_typical (16.0 LSB), ref_segment_missing
by fs_typical (1.194) and, as ref_segment_missing_model, by model_shipped (15.7-16.2 %),
b_range_from_a (B's steer on RANGE_A) by fs_typical (7.85 and 0.126 on B); in dac_core's run
msb_drain_open by LVS; model_x_passes by the model's Icarus bench (128 checks failed).

The start-up's rows say where this version stands: one pulse in every event and every sample,
and the outputs within 1% in 0.68 us at worst; but where a sample's copies trip late at ss_cold
the reference overshoots (up to 1.53 times its final current in sample 26) and falls back, and at
ff_hot the pulse can end under half of I_REF (docs/failures.md, entries 49-50 and 57). The wake's
output overshoot stays under 1.06 x in every sample at ff_hot, -40 C (overshoot_samples).

Against the CI run of 81edb16 (before steer and pdpark were drawn and before the parks of ISU and
the legs' cascode gates, docs/failures.md, entry 62) the locked rows hold as they did; pd_current
fell from 89.5 to 66.5 nA. The sampled rows moved most (start_fallback 98.3 to 52.6 %,
start_inj_off 0.120 to 0.093 %, now met, overshoot_samples 1.146 to 1.052, ch_gain_b now over
2 %): the mismatch draw follows the netlist's devices, and a control run with the three parks
never on gave the same sampled figures within 0.01, so these moves are the draw's, not the
circuit's. The mechanisms behind start_inj_off (entry 55) and start_fallback are unchanged.

Crosstalk over every event at every corner and crossing, and the masters' margins, are in
docs/crossings.md (`make xtalk`: 0.05-0.86 %; `make crossings` on the circuit of 81edb16: 12 of
13 rows met, cascode_lead missed as at ff_hot; the pd bench with gates_parked at the six crossings
and at both supply and temperature ends of each corner on this circuit: every gate parked). `make
characterise` for the datasheet, in the clone of the CI run, gave every figure on both netlists. What is not met is in
signoff/pending, which `make test` prints. The design review's findings and what shows each fixed are in docs/review.md;
design failures met on the way, in docs/failures.md.

## Pins

`.subckt viobiasdac VDD VSS IOUT_A D4_A D3_A D2_A D1_A D0_A RANGE_A PD_A IOUT_B D4_B D3_B D2_B D1_B D0_B RANGE_B PD_B`

| pin | kind | meaning |
|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V; VSS is the substrate |
| IOUT_A, IOUT_B | analog out | each sinks its channel's code x LSB from its own load (a diode-connected PMOS); compliance 0.35 V in the high range at ss_cold |
| D4_x..D0_x | static CMOS in | channel x's code, D4 the MSB |
| RANGE_x | static CMOS in | 0: LSB 0.5 uA (full scale 15.5 uA); 1: LSB 4 uA (124 uA) |
| PD_x | static CMOS in | 1: channel x asleep, its code forced to 0 and its bit lines parked, IOUT_x open; 0: on. Both 1: the reference stops and every gate line is parked at a rail |

The reference runs while either PD is 0. A channel asleep beside a running one keeps its leg
flowing into its master, so its supply current stays and its wake is a code step (a warm wake);
a wake with both asleep before it starts the reference (a cold wake).

Inputs out of range. Each PD must be driven to a rail: a floating or mid-rail PD leaves the parks
and the power-down switch half on, so the lines are undefined. With PD_x = 1, channel x's bit
lines are parked whatever its D4..D0 and RANGE do, even floating or mid-rail, because each
steering gate is a NOR with PD_x (its output is 0 with PD_x = 1); only the input inverters of a
mid-rail pin draw current. A hand run on version 1's first circuit (a throwaway deck, not a bench
of the project; schematic) with PD = 1 and D4..D0 and RANGE at half the supply found every gate
and cascode line within 2 uV of VSS and VBP at VDD, with 16.9 uA at tt and 38 uA at ff_hot drawn
by those inverters (against under 1 nA and 33 nA with rail inputs); the two-channel circuit has
not been run so. With PD_x = 0 a mid-rail code or range pin is outside the IP's use and was not
simulated: drive every pin to a rail.

## Real-number model

model/viobiasdac.sv is the IP for chip simulations: the subcircuit's signal pins as logic and
IOUT_A, IOUT_B as reals in amperes (the currents they sink); it has no supply pins. Compile it
with its constants file beside it and choose the corner:

    iverilog -g2012 -I viobiasdac/model viobiasdac/model/viobiasdac.sv chip_tb.sv

    viobiasdac #(.CORNER("ss_cold")) u_bias (
      .IOUT_A(i_a), .D4_A(ca[4]), .D3_A(ca[3]), .D2_A(ca[2]), .D1_A(ca[1]), .D0_A(ca[0]), .RANGE_A(ra), .PD_A(pa),
      .IOUT_B(i_b), .D4_B(cb[4]), .D3_B(cb[3]), .D2_B(cb[2]), .D1_B(cb[1]), .D0_B(cb[0]), .RANGE_B(rb), .PD_B(pb));

- Both channels share one reference state (running while either PD is 0) and one set of
  constants per corner and range: LSB, offset, power-down current, and the cold and warm wakes'
  timing.
- Awake and settled: IOUT_x = offset(RANGE_x) + code_x x LSB(RANGE_x). PD_x = 1: the power-down
  current at once, or the offset while the other channel keeps the reference running.
- Cold wake (the reference starts): the power-down current for the range's dead time, then an
  exponential with its cold time constant. A wake inside a starting reference's dead time is cold
  too. Warm wake (the other channel running), and any code or range change while awake: an
  exponential with the warm time constant, no dead time.
- CORNER is "tt", "ss_cold" or "ff_hot"; any other name gives NaN and an error. STEP_NS (10 ns) is
  how often the outputs are updated while settling.
- An x or z on any of a channel's inputs gives NaN on that channel's IOUT and an $error, never a
  number; an x or z on its PD while the other channel sleeps makes the reference unknown too, and
  both outputs NaN.
- The constants, model/viobiasdac_corners.svh, are written by the model bench (model/bench.py, the
  `model` bench of signoff/viobiasdac.toml) and gathered by `make model-constants` from a
  `signoff run`, or by `python3 model/gather.py --sim DIR model/viobiasdac_corners.svh`, which runs
  the bench at the three corners itself; the committed file is the latter's, on commit f37ba70,
  whose circuit differs from the CI run's only by the injector's sink (docs/failures.md, entry
  57); the CI run's model_shipped holds it within 0.195 % of that circuit's transistors.
  At every corner the bench fits them again from the transistors (two runs, A in one range and B
  in the other: every code of both, A's cold wake and B's warm wake), runs the model in Icarus in
  the same runs and prints model.err_pct_fs for A and for B (locked row model_agreement) and, for
  the committed constants, shipped_err_pct_fs (project row model_shipped, so the committed file
  cannot go stale). It also prints what the model leaves out: the largest A - B split with no
  mismatch (ch_split_pct) and A's peak move on B's warm wake (warm_moves_other_pct).
- model/tb_viobiasdac.sv checks the model itself: PD_A and PD_B in every order (cold and warm
  wakes, one asleep, both asleep, both at once), a wake and a code change inside the dead time,
  every code of each channel in each range, range changes, each channel's inputs leaving the
  other's output alone, x and z on each input, an unknown corner. `make model-test` runs it at
  each corner, requires one error per x or z it drives, and applies a planted x-blind model
  (tests/faults/model_x_passes.patch) to a copy, which it must catch.

## Commands

- `make sim`: every bench once at the typical corner (`signoff sim signoff/viobiasdac.toml BENCH
  --corner tt` for each bench), printing its figures and rows. Not a sign-off.
- `make gds`: draws dac_core, pdpark and steer into build/gds (never committed) and prints their
  design figures; `make layout-png` renders docs/dac_core_layout.png, docs/pdpark_layout.png and
  docs/steer_layout.png from them.
- `make test`: what CI runs (`bash .ci/run` calls it): the netlists and the GDS, then `signoff run`
  whole on every configuration in signoff/, then prints signoff/pending.
- `make crossings`: outside CI, the short benches at six crossings of the ranges
  (crossings/crossings.toml), then the margins bench on the schematic core at each; recorded in
  docs/crossings.md.
- `make xtalk`: outside CI, the xtalk bench at the three corners and the six crossings, the other
  channel waking in either range (CI runs it waking in the high range); recorded in
  docs/crossings.md. `make wake-warm`: the warm wake at every corner at -40, 27 and 105 C.
  `make glitch`: a 2 ns power-down glitch at ff_hot and at ss_cold, 105 C. `JOBS="-j 2"` limits
  signoff's parallel runs for these and `make characterise`.
- `make model-test` (part of `make test`): the unit tests of the model bench's, the gate reader's and the datasheet's
  measurement code (pytest, tests/), then the model's self-checking bench at each corner.
- `make model-constants`: model/viobiasdac_corners.svh from the last `signoff run`'s model bench.
- `make characterise`: outside CI, every bench once at each corner on the extracted core and on
  its schematic (`signoff sim`, no mismatch), into build/char.
- `make datasheet CIRUN=<clone>/build/signoff CHAR=<clone>/build/char`: the tables and plots of
  docs/datasheet.md from a characterisation and a CI run's folder (CHAR defaults to build/char).

The project needs the sign-off command `signoff` (on this machine's PATH), with ngspice 45, Magic,
Netgen, KLayout, a Python with the klayout module ($PYTHON_EXE), Icarus Verilog 13, pytest (which
.ci/run installs), and the IHP SG13G2 kit under $PDK_ROOT; `make datasheet` installs matplotlib. The last line of `signoff run` is the verdict: only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on signoff/pending.

## CI time

From the CI run of 349121f (`bash .ci/run` on a fresh clone, empty HOME, 8 cores; the circuit
and decks of the CI run of 1330acd, which the figures above cite, and the same figures): make test
1373 s (22.9 min); the spec check of viobiasdac.toml 1308 s and its four planted faults 44 s;
model-test and the dac_core, pdpark and steer configurations under a minute each. Runs go in
parallel, so each run's seconds are its own wall time under that load (from its deck's and log's
file times; the model bench's from its folder's files). The budget is 13,000 run-seconds on 8
cores. No run in it was voided ('gave no value' or 'timestep too small').

| bench (rows) | runs | seconds a run (mean) | run-seconds |
|---|---|---|---|
| dnl (dnl, dnl_typical) | 182 | 27.2 | 4958 |
| start (start_pulses, start_time, start_landing, start_fallback, start_inj_off, start_load_pulses, start_load_time) | 61 | 43.9 | 2681 |
| startup (startup_fast, startup_slow) | 6 | 130 | 780 |
| wakeup (wakeup, wakeup_1us, wakeup_overshoot, cascode_lead, ref_start) | 18 | 31.4 | 565 |
| overshoot (overshoot_samples, legs_parked) | 30 | 10.7 | 320 |
| match (ch_match and its stretch rows) | 60 | 4.4 | 267 |
| xtalk (xtalk, xtalk_1pct, xtalk_settle) | 6 | 38.0 | 228 |
| gmr (gm_tracking, gmr_typical) | 20 | 6.4 | 129 |
| model (model_agreement, model_shipped) | 3 | 38.5 | 116 |
| wake_warm | 3 | 26.0 | 78 |
| dc, supply, supply_sens, loopgain, pd (pd_current, gates_parked), compliance | 14 | | 240 |
| planted faults (four: four decks, and the model bench at three corners) | 7 | | 153 |
| all | 410 | | 10,513 |

This run is within the budget, but the same circuit and decks took 13,645 run-seconds in the CI
run of 1330acd and 14,217 in that of 5ba2e85, on this machine hours before, so ci_run_seconds
stays on signoff/pending. Run-seconds follow the machine's load as well as the decks: the start
deck, unchanged since 81edb16, took 75.7 s a run in the CI run of 81edb16 (15,296 in all), 51.9 s
in that of b548644 (11,358), 61.4 s in that of 1330acd, 58.6 s in that of 5ba2e85 and 43.9 s in
this one. Against the start deck, the dnl deck is about 15% dearer a run than in the run of
81edb16 (its transient on Sparse with a 10 ns step since the gate parks, docs/failures.md, entry
63) and the wakeup deck about two thirds (a 10 ns step, entry 64). Two cuts were timed on single case
decks of 81edb16's run and not taken: a 2 ns step in the start deck (39 s against 66 s, the same
figures in that sample) was the step at which one sample in 60 stopped on 'timestep too small'
before (docs/failures.md, entry 46), and a shorter transient in the dnl deck saves little, since
its 32-point code sweep takes 44 of its 54 s (ss_cold, high range, sample 10); at ss_cold 31 of
its 32 points restart gmin stepping from zero, and five solver settings and a stepped drive did
not shorten it without moving the figure (docs/failures.md, entry 58). The dnl bench's samples are
the locked row's and are not cut.

## Layout of the repository

spice/ the blocks; layout/ the layout scripts, their shared drawing helpers and the plot script; benches/ the ngspice decks and the pd bench's gate reader (gates_parked.py); model/ the
real-number model, its constants, its bench and the model bench; signoff/ the configurations, the
locked limits' copy and the pending list; crossings/ the crossings configuration (outside CI);
tests/ the unit tests, their inputs (tests/cases/) and the planted faults (tests/faults/); docs/ the
datasheet and its generator, the review table, the design failures, the crossings and the plots.
