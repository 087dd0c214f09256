* pdpark: the reference's power-down signal and the parks of viobiasdac's reference lines. Hand-written.
* The reference sleeps only while both channels do: PD = PD_A AND PD_B, a NAND for PDN, an inverter
* for PD. Each channel's master and bit lines are parked by its own steer.
.subckt pdpark VDD VSS PD_A PD_B PD PDN VBP VBN
* PDN = NAND(PD_A, PD_B)
* Sized for leakage at ff, 105 C, 1.32 V: NMOS at min L about 4 nA/um, PMOS at L 0.5 um about
* 1 nA/um (8 at min L).
Xnda PDN PD_A VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ logic PMOS, L 0.5 leaks least
Xndb PDN PD_B VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ logic PMOS, as Xnda
Xndc PDN PD_A ndm VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic NMOS, series; min L leaks least
Xndd ndm PD_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic NMOS, series, as Xndc
* PD = inverse of PDN
Xinp PD PDN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ logic PMOS, as Xnda
Xinn PD PDN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic NMOS, min L leaks least
* VBP park
Xpkbp VBP PDN VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 $ L 0.5 leaks under 1 nA off
* VBN park
Xpkbn VBN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ 0.5 um pulls its line down within tens of ns; min L leaks least in use
.ends pdpark
