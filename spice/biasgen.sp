* biasgen: the two channels' master-current legs of viobiasdac. Hand-written.
* Both legs flow whenever the reference runs, so a channel that sleeps or wakes never switches a
* leg on VBP.
.subckt biasgen VDD VSS VBP VBN IM_A IM_B PD PDN
* legs from VBP
Xmpa la VBP VDD VDD sg13_lv_pmos w=11.52u l=1.4u ng=8 $ 8 units of MP1, 3% wider: its drain sits 0.16 V below MP1's, and channel-length modulation takes 3%
Xmpb lb VBP VDD VDD sg13_lv_pmos w=11.52u l=1.4u ng=8 $ as Xmpa
* leg cascodes
* A range change drops a leg's drain by about 0.6 V within 2 ns (IM lands on a parked line); through
* the leg's gate-drain overlap that moved VBP by 6 mV and the other channel by 5.6% at tt. Each
* cascode holds its mirror's drain; its own overlap kicks only its own gate bias, so the two legs
* share no node but VBP.
Xmca IM_A vca la VDD sg13_lv_pmos w=4u l=0.5u ng=2 $ W/L 8 at 8 uA: about the legs' overdrive, small overlap
Xmcb IM_B vcb lb VDD sg13_lv_pmos w=4u l=0.5u ng=2 $ as Xmca
* cascode gate bias, one per leg
Xmda vca vca VDD VDD sg13_lv_pmos w=0.15u l=8.7u ng=1 $ W/L 1/58 at 0.25 uA: the legs' drains about 0.3 V below VDD
Xmsa vca VBN VSS VSS sg13_lv_nmos w=0.15u l=9.6u ng=1 $ MN1's density at W/L 1/64: I_REF/4
Xmdb vcb vcb VDD VDD sg13_lv_pmos w=0.15u l=8.7u ng=1 $ as Xmda
Xmsb vcb VBN VSS VSS sg13_lv_nmos w=0.15u l=9.6u ng=1 $ as Xmsa
* cascode gate parks
* With VBN parked the diodes alone would leave vca and vcb about 0.2 V below VDD.
Xqa vca PDN VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 $ parks vca at VDD in PD; L 0.5 leaks least off
Xqb vcb PDN VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 $ as Xqa
* wire loads
* Estimates from the README's floorplan (Metal2 at 0.2 fF/um); they go when biasgen is drawn.
cwla la VSS 5f $ estimate: 25 um, across the interdigitated legs
cwlb lb VSS 5f $ estimate: 25 um, as la
cwca vca VSS 2f $ estimate: 10 um, bias diode to cascode gate
cwcb vcb VSS 2f $ estimate: 10 um, as vca
* drain parks
* With the reference asleep both steers open their IM gates, and a leg's drain would float and
* be kicked above VDD when pdpark parks VBP.
Xpka IM_A PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ min L leaks least in use
Xpkb IM_B PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as Xpka
.ends biasgen
