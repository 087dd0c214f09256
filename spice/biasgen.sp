* biasgen: master-current and cascode-bias legs of viobiasdac. Hand-written.
* PD and PDB are not used inside: pdpark parks VBP at VDD, which turns both legs off, and VCAS at VSS.
.subckt biasgen VDD VSS VBP VCAS IM PD PDB
* legs from VBP
Xmpim IM VBP VDD VDD sg13_lv_pmos w=16u l=2u ng=8 $ 8 units of MP1 (2u/2u): IM = 8 I_REF
Xmpic VCAS VBP VDD VDD sg13_lv_pmos w=6u l=2u ng=3 $ 3 units: IC = 3 I_REF, so VCL/VCH lead GL/GH at wake-up
* VCAS stack
* Its VGS sum falls with temperature faster than the cascodes' VGS: V_X is 0.30 V at ss, -40 C
* (compliance), 0.25 V at tt and 0.20 V at ff, 105 C, below the source devices' V_DSsat there.
* A VCAS that rises at ff, 105 C costs compliance at ss, -40 C or the cascode lines' lead.
Xmnc1 VCAS VCAS yc VSS sg13_lv_nmos w=10u l=1u ng=2 $ weak inversion: VCAS insensitive to IC near final
Xmnc2 yc yc VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ moderate inversion, sets the V_X level
.ends biasgen
