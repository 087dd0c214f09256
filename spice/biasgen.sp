* biasgen: the two channels' master-current legs of viobiasdac. Hand-written.
* Both legs flow whenever the reference runs, so a channel that sleeps or wakes never switches a
* leg on VBP. PDN is not used; the port stays so that every bias block takes the same control pair.
.subckt biasgen VDD VSS VBP IM_A IM_B PD PDN
* legs from VBP
Xmpa IM_A VBP VDD VDD sg13_lv_pmos w=16u l=2u ng=8 $ 8 units of MP1 (2u/2u): IM = 8 I_REF
Xmpb IM_B VBP VDD VDD sg13_lv_pmos w=16u l=2u ng=8 $ as Xmpa
* drain parks
* With the reference asleep both steers open their IM gates, and a leg's drain would float and
* be kicked above VDD when pdpark parks VBP.
Xpka IM_A PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ min L leaks least in use
Xpkb IM_B PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as Xpka
.ends biasgen
