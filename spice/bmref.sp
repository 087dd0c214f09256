* bmref: the self-biased reference of viobiasdac, a delta-Vov beta multiplier. Hand-written.
* PD is not used (parking MN2's drain would put 1.32 V across MSW and leak more than leaving it
* between two off devices); the port stays so that every bias block takes the same control pair.
* VBPM, MP2's gate, is tied to VBP in the top cell; it is a port only so that the loop can be
* broken at a gate.
.subckt bmref VDD VSS VBP VBN PD PDN VBPM ISU
* PMOS mirror
Xmp1 VBP VBP VDD VDD sg13_lv_pmos w=1.4u l=1.4u ng=1 $ diode, the unit biasgen repeats; W/L 1, and 2 um² so that VBP carries half the gate of 2u/2u
Xmp2 VBN VBPM VDD VDD sg13_lv_pmos w=1.4u l=1.4u ng=1 $ MP1's size, so the two branches match
* NMOS pair, m = 4
Xmn1 VBN VBN VSS VSS sg13_lv_nmos w=0.25u l=4u ng=1 $ W/L 1/16: strong inversion at 1 uA; L 4 um, so that VBN's gate (a quarter of L 8 um's) keeps up with VBP at a start
Xmn2 d2 VBN s2 VSS sg13_lv_nmos w=1u l=4u ng=4 $ 4 fingers of MN1's geometry, so the ratio is exact
* start-up's copy of MN2
* One more finger on MN2's source: it carries a quarter of MN2's current into the start-up's sense
* node at any current, and adds that quarter to R's current.
Xmnc ISU VBN s2 VSS sg13_lv_nmos w=0.25u l=4u ng=1 $ one finger of MN2
* power-down switch
* In series with MN2's drain, so that no wide NMOS spans the supply when VBP is parked at VDD.
* Its gate is only about 0.5 V above its source, hence the drop; MN2 stays in saturation.
Xmsw VBP PDN d2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ open in PD; min L leaks least; W/L 7.7, yet 39-55 mV across
* reference resistor
* Ten equal segments, not one bar, so that the layout can interleave them; about 118 kOhm in all
* at tt, where I_REF is 1.00 uA with the copy finger's share in R.
* wire load
* Estimate from the README's floorplan (Metal2 at 0.2 fF/um); it goes when bmref is drawn.
cws2 s2 VSS 3f $ estimate: 15 um, MN2's and the copy finger's sources to the resistor
Xr1 s2 r1 VSS rppd w=0.5u l=23u b=0 $ segment 1 of 10, 11.8 kOhm
Xr2 r1 r2 VSS rppd w=0.5u l=23u b=0 $ segment 2 of 10, 11.8 kOhm
Xr3 r2 r3 VSS rppd w=0.5u l=23u b=0 $ segment 3 of 10, 11.8 kOhm
Xr4 r3 r4 VSS rppd w=0.5u l=23u b=0 $ segment 4 of 10, 11.8 kOhm
Xr5 r4 r5 VSS rppd w=0.5u l=23u b=0 $ segment 5 of 10, 11.8 kOhm
Xr6 r5 r6 VSS rppd w=0.5u l=23u b=0 $ segment 6 of 10, 11.8 kOhm
Xr7 r6 r7 VSS rppd w=0.5u l=23u b=0 $ segment 7 of 10, 11.8 kOhm
Xr8 r7 r8 VSS rppd w=0.5u l=23u b=0 $ segment 8 of 10, 11.8 kOhm
Xr9 r8 r9 VSS rppd w=0.5u l=23u b=0 $ segment 9 of 10, 11.8 kOhm
Xr10 r9 VSS VSS rppd w=0.5u l=23u b=0 $ segment 10 of 10, 11.8 kOhm
.ends bmref
