* startup: start-up of the beta multiplier in bmref. Hand-written.
* PDN is not used; the port stays so that every bias block takes the same control pair.
.subckt startup VDD VSS VBP VBN PD PDN
* sensor
* A single PMOS at the kit's least W carries 0.3-1 uA (narrow-width effect), so the pull-up is four
* in series.
Xmpu1 s VSS p1 VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ 0.07-0.24 uA in all: sensor's static current
Xmpu2 p1 VSS p2 VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ series, as Xmpu1
Xmpu3 p2 VSS p3 VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ series, as Xmpu1
Xmpu4 p3 VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ series, as Xmpu1
Xmcs VDD s VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 $ lifts S with a fast supply ramp
Xmsr s VBN VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1 $ trips 0.12-0.39 V below VBN's final; small gate
* gain: inverter, NOR with PD, inverter
Xmi1p sb s VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ logic PMOS, L 0.5 leaks 8x less than min L
Xmi1n sb s VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic NMOS, min L leaks least
Xmg1p q sb VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ logic PMOS, as Xmi1p
Xmg2p g PD q VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ logic PMOS, as Xmi1p
Xmg1n g sb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic NMOS, as Xmi1n
Xmg2n g PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic NMOS, as Xmi1n
Xmgbp gb g VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ logic PMOS, as Xmi1p
Xmgbn gb g VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic NMOS, as Xmi1n
* injector: pulls VBP down through MP1's diode
Xminj VBP g m VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ switch at VBP; min L leaks least when off
Xminl m g VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 $ sets the current: 12-53 I_REF
* kick: lifts VBN
* Sized against the injector so that VBN reaches the sensor's trip as VBP reaches its final value;
* a weaker kick lets VBP overshoot at -40 C, a stronger one stops the injector early at 105 C.
Xmjn VBN gb VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1 $ about the injector's current
* landing: MN2's branch and MN1's, copied, pushed onto VBP for about 0.5 us after each firing
* Their difference is zero at the operating point and falls as VBN rises, so while it is on the
* loop has more negative feedback and settles about twice as fast, wherever the injector left it.
Xmca a a VDD VDD sg13_lv_pmos w=2u l=2u ng=1 $ mirror diode, MP1's size
Xmcb c a VDD VDD sg13_lv_pmos w=2u l=2u ng=1 $ mirror out, as Xmca
Xmapu a fd VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ holds the mirror off when idle
Xmsw1 a fd a1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ MN1's copy on only once C is on VBP
Xmr1 a1 vr VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 $ MN1's copy
Xmsr2 c VDD c2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ MSW's copy, so that the drain sits as MN2's
Xmr2 c2 vr t0 VSS sg13_lv_nmos w=2u l=8u ng=4 $ MN2's copy
Xrr1 t0 t1 VSS rppd w=0.5u l=29u b=0 $ R's copy, segment 1 of 10
Xrr2 t1 t2 VSS rppd w=0.5u l=29u b=0 $ segment 2 of 10
Xrr3 t2 t3 VSS rppd w=0.5u l=29u b=0 $ segment 3 of 10
Xrr4 t3 t4 VSS rppd w=0.5u l=29u b=0 $ segment 4 of 10
Xrr5 t4 t5 VSS rppd w=0.5u l=29u b=0 $ segment 5 of 10
Xrr6 t5 t6 VSS rppd w=0.5u l=29u b=0 $ segment 6 of 10
Xrr7 t6 t7 VSS rppd w=0.5u l=29u b=0 $ segment 7 of 10
Xrr8 t7 t8 VSS rppd w=0.5u l=29u b=0 $ segment 8 of 10
Xrr9 t8 t9 VSS rppd w=0.5u l=29u b=0 $ segment 9 of 10
Xrr10 t9 VSS VSS rppd w=0.5u l=29u b=0 $ segment 10 of 10
* The copies' gates and C leave VBN and VBP before the copies stop: stopping them while attached
* moved their channel charge onto VBN and dropped I_REF by a third.
Xmvn VBN f vr VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ copies' gates onto VBN while landing
Xmvp VBN fn vr VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as Xmvn
Xmvpd vr fd1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ copies off after that
Xmtgn c f VBP VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ C onto VBP while landing
Xmtgp c fn VBP VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ as Xmtgn
Xmcpd c fn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ holds C low when idle
* landing latch: set by a firing, reset by the timer or PD
* F = NOR(PD, FB, TM2), FB = NOR(G, F)
Xmf1p f1 PD VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ logic PMOS, as Xmi1p
Xmf2p f2 fb f1 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ series, as Xmf1p
Xmf3p f tm2 f2 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ series, as Xmf1p
Xmf1n f PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic NMOS, as Xmi1n
Xmf2n f fb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as Xmf1n
Xmf3n f tm2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as Xmf1n
Xmb1p b1 g VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ as Xmf1p
Xmb2p fb f b1 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ series, as Xmf1p
Xmb1n fb g VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as Xmf1n
Xmb2n fb f VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as Xmf1n
Xmfnp fn f VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ as Xmf1p
Xmfnn fn f VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as Xmf1n
* delayed F for the copies
Xmd1p fd1 f VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 $ slow inverter: a few ns
Xmd1n fd1 f VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 $ slow inverter
Xmd2p fd fd1 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 $ slow inverter
Xmd2n fd fd1 VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 $ slow inverter
* timer: a weak pull-up charges TM once the injector is off
Xmt1 tm g t11 VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ off while firing; weak, as Xmpu1
Xmt2 t11 fn t12 VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ off when idle; series, as Xmt1
Xmt3 t12 VSS t13 VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ series, as Xmt1
Xmt4 t13 VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ series, as Xmt1
Xmtc VSS tm VSS VSS sg13_lv_nmos w=4u l=4u ng=1 $ 16 um2 of gate: 0.5-1.1 us with the pull-up
Xmtr1 tm g VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ clears TM while firing
Xmtr2 tm fn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ clears TM when idle
Xmt5p tm1 tm VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ as Xmf1p
Xmt5n tm1 tm VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as Xmf1n
Xmt6p tm2 tm1 VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ as Xmf1p
Xmt6n tm2 tm1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as Xmf1n
.ends startup
