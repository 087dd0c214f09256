* startup: start-up of the beta multiplier in bmref. Hand-written.
* VBPC is VBP for the copies' gates, apart from the injector's pin, so that a bench can meter the
* injector alone.
.subckt startup VDD VSS VBP VBN PD PDN ISU VBPC
* balance sensor
* ISU is bmref's copy finger, a quarter of MN2's current. The diode takes what the finger sinks
* beyond the PMOS copy, so the start-up acts while MN2 demands more than about 1.1-1.2 x MP1's
* current, whatever the pair's inversion level, and ISU sits near VDD at the operating point.
Xmps ISU VBPC VDD VDD sg13_lv_pmos w=1.2u l=4.2u ng=1 $ MP1 / 3.5 (its drain sits near VDD): 10-20% above the finger at the operating point; 5 um2 for matching
Xmdx ISU ISU VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 $ diode, the sensor's unit; W/L 0.3, so that it draws little with ISU near VDD
* In PD the copy finger and Xmps are off, and the diode alone would leave ISU 0.1-0.15 V below VDD.
Xmpi ISU PDN VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 $ parks ISU at VDD in PD; least gate on ISU, L 0.5 leaks least off
* seed
* The balance is zero at zero current, so a seed lifts VBN until MN2 conducts. It flows while W
* is low. W is parked low in PD and held low by a quarter of the seed; a
* copy of MP1 pulls it up, so the seed ends once MP1 carries a quarter of the seed, and then
* draws nothing. The pull-down chain only brings W low again should the loop ever stop.
Xmpw w VBPC VDD VDD sg13_lv_pmos w=1.4u l=1.4u ng=1 $ MP1's size
Xmw1 w VSS w1 VDD sg13_lv_pmos w=0.15u l=20u ng=1 $ pull-down; 20 um, half the current of 10 um, since the dead zone now has its own source
Xmw2 w1 VSS w2 VDD sg13_lv_pmos w=0.15u l=20u ng=1 $ series, as Xmw1
Xmw3 w2 VSS w3 VDD sg13_lv_pmos w=0.15u l=20u ng=1 $ series, as Xmw1
Xmw4 w3 VSS wz VDD sg13_lv_pmos w=0.15u l=20u ng=1 $ series, as Xmw1
Xmwz wz wz VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 $ takes the pull-down's current for the dead zone
Xmwp w PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ parks W low in PD
* W must stay low on a fast supply ramp, or the seed never starts.
Xmwc VSS w VSS VSS sg13_lv_pmos w=1u l=1u ng=1 $ 13 fF to VSS, accumulation in its own well
* The long seed devices stay on (gate at VSS) and short switches below them gate the seed: a PD
* edge on a 10 um gate pumped its channel charge into the floating node below it (-6.8 V).
Xmsd sd VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ seed current, 0.45-1 uA
Xmse se PD sd VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ the seed's PD switch, small gate
Xmsw sn w se VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 $ seed switch, small gate
Xmsn sn sn VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ seed's diode, 4 units; 1 um2 each, for matching
Xmsp w sn VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 $ a quarter of the seed holds W low
Xmsd3 sd3 VSS VDD VDD sg13_lv_pmos w=0.2u l=10u ng=1 $ seed current into VBN, with Xmsd2 about half the seed; more lets VBN run ahead at ss, -40 C, less leaves it behind at ff, 105 C
Xmsd2 sd2 VSS sd3 VDD sg13_lv_pmos w=0.2u l=10u ng=1 $ series, as Xmsd3
Xmse2 se2 PD sd2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ its PD switch, as Xmse
Xmsv VBN w se2 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 $ seed switch into VBN, as Xmsw
* injector's mirror
Xmsx y ISU VDD VDD sg13_lv_pmos w=1.8u l=1u ng=1 $ 6 x the sensor: 4 x lands under half of I_REF at ff, 105 C, 8 x over it at ss, -40 C
Xmny y y ny VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ diode, the injector's stack: min L has its own threshold
Xmnb ny y VSS VSS sg13_lv_nmos w=1u l=1u ng=1 $ as Xminl
Xmyp y PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ parks the injector off in PD
* A sink on y holds the injector off against the sensor's leakage (some nA at ff, 105 C) and
* ends the pulse: without it y falls only through its diode's own subthreshold current, which the
* injector follows with its mismatch for 70-100 ns after the sensor has let go.
Xmyz y wz VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 $ dead zone, the pull-down's current and Xmpz's
* injector: pulls VBP down through MP1's diode
* Narrow at VBP: its drain's junction turns supply and PD edges into current. A stack: off, it
* leaks about 1 nA at ff, 105 C, and the lower device, 1 um2, sets the ratio.
Xminj VBP y im VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ 1 x the diode; min L leaks least
Xminl im y VSS VSS sg13_lv_nmos w=1u l=1u ng=1 $ sets the current; 1 um2 for matching
* kick: lifts VBN
Xmkx VBN ISU VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 $ half the sensor: at 1 x or more VBN runs ahead of VBP
* dead zone's source, on y's sink above
Xmpz wz VBPC VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 $ MP1 / 13: present as soon as MP1 conducts; more lowers the landing at ff, 105 C
.ends startup
