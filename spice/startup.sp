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
.ends startup
