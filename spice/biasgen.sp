* biasgen: the master-current and cascode-bias legs of viobiasdac. Hand-written.
* PD and PDB are not used: pdpark parks VBP at VDD, which turns both legs off, and VCAS at VSS.
.subckt biasgen VDD VSS VBP VCAS IM PD PDB
* legs from VBP
Xmpim IM VBP VDD VDD sg13_lv_pmos w=16u l=2u ng=8 $ 8 units of MP1 (2u/2u): IM = 8 I_REF
* IC slews the high range's cascode line (31 cascodes of 4 um2), which must reach 99% before GH
* does; GH slews on 8 I_REF as soon as the reference is up.
Xmpic VCAS VBP VDD VDD sg13_lv_pmos w=12u l=2u ng=6 $ 6 units of MP1: IC = 6 I_REF
* VCAS diode stack: VGS(cascode) + V_X
* The stack's VGS sum falls with temperature a little faster than the cascodes' VGS, so V_X runs
* from 0.30 V at ss_cold to 0.20 V at ff_hot: highest where compliance binds, lowest where the
* master cascode's headroom is least.
Xmnc1 VCAS VCAS yc VSS sg13_lv_nmos w=20u l=1u ng=4 $ weak inversion at W/L 20: V_X falls with T, VCAS flat in IC
Xmnc2 yc yc VSS VSS sg13_lv_nmos w=4u l=1u ng=2 $ moderate inversion at W/L 4: sets the V_X level
.ends biasgen
