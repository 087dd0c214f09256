* pdpark: the power-down buffer and the parks of viobiasdac's bias lines. Hand-written.
*
* PDB = not PD for bmref (its MN2 switch) and for the VBP park; PDD, PD buffered again, drives the
* NMOS parks, so the pin sees two small gates only. In power-down VBP goes to VDD (every PMOS leg
* off) and VBN, VCAS, GL, GH, VCL, VCH go to VSS (every NMOS off), so the IP draws leakage only and
* wakes from a known state. steer parks the unselected range's lines as well; both parks agree.
.subckt pdpark VDD VSS PD PDB VBP VBN VCAS GL GH VCL VCH
* Buffer: static logic, sized for leakage (NMOS min L about 4 nA/um, PMOS L 0.5 um about 1 nA/um
* at ff, 105 C, 1.32 V).
Xib1p PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ logic PMOS, L 0.5 leaks 8x less than min L
Xib1n PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic NMOS, min L leaks least
Xib2p PDD PDB VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ logic PMOS, L 0.5 leaks 8x less than min L
Xib2n PDD PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic NMOS, min L leaks least
* VBP park: on in PD. L = 0.5 um so that, off in use with 0.5-0.7 V across, it leaks under 1 nA
* into VBP (0.05% of I_REF at ff, 105 C).
Xpkbp VBP PDB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 $ parks VBP at VDD; L 0.5 leaks under 1 nA off
* NMOS parks: minimum L leaks least while the line is in use; W = 0.5 um pulls a line of a few pF
* to VSS within tens of ns.
Xpkbn VBN PDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ parks VBN; 0.5/0.13 pulls it in tens of ns, min L leaks least
Xpkvc VCAS PDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ parks VCAS; 0.5/0.13 pulls it in tens of ns, min L leaks least
Xpkgl GL PDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ parks GL; 0.5/0.13 pulls it in tens of ns, min L leaks least
Xpkgh GH PDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ parks GH; 0.5/0.13 pulls it in tens of ns, min L leaks least
Xpkcl VCL PDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ parks VCL; 0.5/0.13 pulls it in tens of ns, min L leaks least
Xpkch VCH PDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ parks VCH; 0.5/0.13 pulls it in tens of ns, min L leaks least
.ends pdpark
