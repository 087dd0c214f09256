* bmref: the self-biased reference of viobiasdac, a delta-Vov beta multiplier.
* Hand-written. The resistor's value and I_REF quoted below are the gmr bench's tt figures (r_kohm,
* iref_ua; schematic); leakage per um is the kit's, from the architecture's device facts; the other
* figures are hand estimates.
*
*   VDD ──┬───────────────┬──────────
*        MP1 (diode)     MP2 (gate VBPM = VBP)
*   VBP ──┤                ├── VBN
*        MSW (PDB)        MN1 (diode, W/L)
*        MN2 (4 W/L)       │
*   S2 ───┤                │
*        R (10 rppd segments in series)
*   VSS ──┴────────────────┘
*
* In the square law, I_REF = 2 (1 - 1/sqrt(m))^2 / (beta1 R^2) with m = 4, so
* gm(MN1) = 2 (1 - 1/sqrt(m)) / R = 1/R:
* the current follows 1/(mu R^2) and every device biased from VBP keeps a constant gm*R.
* MN1 sits in strong inversion (W/L = 1/16, about 0.55 V of VGS at 1 uA) so that the square law,
* and with it the constant-gm product, holds from -40 C to 105 C.
*
* Ports: VBP, the PMOS gate line that biasgen mirrors; VBN, MN1's gate (the start-up sensor watches
* it); PDB, power-down's complement, which opens MSW; PD is not used inside (parking MN2's drain
* would put 1.32 V across MSW and leak more than leaving it between two off devices) and stays a
* port so that every bias block takes the same control pair; VBPM, MP2's gate, tied to VBP by the
* top cell.
* VBPM departs from the architecture's port list only so that the loop-gain bench can break the
* loop at a gate; in the IP it is always the VBP net.
* In power-down pdpark parks VBP at VDD and VBN at VSS; MSW opens MN2's drain, so no wide NMOS
* spans the supply (design review DR-5).
.subckt bmref VDD VSS VBP VBN PD PDB VBPM
* PMOS mirror: the unit that biasgen repeats (W/L = 1, W*L = 4 um2). L = 2 um keeps the mirror's
* drain-voltage error small; gm/Id about 11 at 1 uA.
Xmp1 VBP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 $ diode on MN2's side; sets VBP; W/L 1, L 2 um for low drain-voltage error
Xmp2 VBN VBPM VDD VDD sg13_lv_pmos w=2u l=2u ng=1 $ copy of MP1 into MN1; MP1's size so the two branches match
* NMOS pair, ratio m = 4 by fingers of one geometry.
Xmn1 VBN VBN VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 $ W/L = 1/16: strong inversion at 1 uA
Xmn2 d2 VBN s2 VSS sg13_lv_nmos w=2u l=8u ng=4 $ m = 4 fingers of MN1's geometry, so the ratio is exact
* Power-down switch in series with MN2's drain: W/L = 7.7 drops under 10 mV at 1 uA, and at
* L = 0.13 um it leaks least when off (about 4 nA/um at ff, 105 C, 1.32 V).
Xmsw VBP PDB d2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ open in PD (DR-5); W/L 7.7 drops under 10 mV, min L leaks least
* Reference resistor: 10 equal segments of rppd, 0.5 um wide, 29 um long (about 14.8 kOhm each,
* 148 kOhm in all), which sets I_REF = 1 uA at typical. Segments, not one long bar, so that the
* layout can interleave them and the value moves in steps of a tenth.
Xr1 s2 r1 VSS rppd w=0.5u l=29u b=0 $ segment 1 of 10: 10 x 14.8 kOhm sets I_REF = 1 uA
Xr2 r1 r2 VSS rppd w=0.5u l=29u b=0 $ segment 2 of 10: 10 x 14.8 kOhm sets I_REF = 1 uA
Xr3 r2 r3 VSS rppd w=0.5u l=29u b=0 $ segment 3 of 10: 10 x 14.8 kOhm sets I_REF = 1 uA
Xr4 r3 r4 VSS rppd w=0.5u l=29u b=0 $ segment 4 of 10: 10 x 14.8 kOhm sets I_REF = 1 uA
Xr5 r4 r5 VSS rppd w=0.5u l=29u b=0 $ segment 5 of 10: 10 x 14.8 kOhm sets I_REF = 1 uA
Xr6 r5 r6 VSS rppd w=0.5u l=29u b=0 $ segment 6 of 10: 10 x 14.8 kOhm sets I_REF = 1 uA
Xr7 r6 r7 VSS rppd w=0.5u l=29u b=0 $ segment 7 of 10: 10 x 14.8 kOhm sets I_REF = 1 uA
Xr8 r7 r8 VSS rppd w=0.5u l=29u b=0 $ segment 8 of 10: 10 x 14.8 kOhm sets I_REF = 1 uA
Xr9 r8 r9 VSS rppd w=0.5u l=29u b=0 $ segment 9 of 10: 10 x 14.8 kOhm sets I_REF = 1 uA
Xr10 r9 VSS VSS rppd w=0.5u l=29u b=0 $ segment 10 of 10: 10 x 14.8 kOhm sets I_REF = 1 uA
.ends bmref
