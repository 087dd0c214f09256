* pdpark: the power-down buffer and the parks of viobiasdac's bias lines. Hand-written.
* steer parks the unselected range's lines as well; both parks pull to VSS, so they agree.
.subckt pdpark VDD VSS PD PDB VBP VBN VCAS GL GH VCL VCH
* PD buffer: PDB, then PDD for the NMOS parks
* Sized for leakage at ff, 105 C, 1.32 V: NMOS at min L about 4 nA/um, PMOS at L 0.5 um about
* 1 nA/um (8 at min L).
Xib1p PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ logic PMOS, L 0.5 leaks least
Xib1n PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic NMOS, min L leaks least
Xib2p PDD PDB VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ logic PMOS, as Xib1p
Xib2n PDD PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic NMOS, as Xib1n
* VBP park
Xpkbp VBP PDB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 $ L 0.5 leaks under 1 nA off
* NMOS parks
Xpkbn VBN PDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ 0.5 um pulls its line down within tens of ns; min L leaks least in use
Xpkvc VCAS PDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as Xpkbn
Xpkgl GL PDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as Xpkbn
Xpkgh GH PDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as Xpkbn
Xpkcl VCL PDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as Xpkbn
Xpkch VCH PDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as Xpkbn
.ends pdpark
