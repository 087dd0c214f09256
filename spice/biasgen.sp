* biasgen: the master-current and cascode-bias legs of viobiasdac. Hand-written.
*
* Two PMOS legs copy the reference from VBP: IM (8 units, 8 uA at typical) feeds the master of the
* selected array through steer; IC (3 units, 3 uA) feeds a stack of two diode NMOS whose VGS sum
* is the cascode bias VCAS. VCAS = VGS(cascode) + V_X, with V_X, the source devices' drain
* voltage, aimed 50 mV above their saturation voltage (low-voltage cascode). The dc bench's margins
* (V_DS - the kit model's V_DSsat) show 75-91 mV at tt and 177-197 mV at ss_cold, but -35 to
* -56 mV at ff_hot, where the overdrive is largest: open under design review DR-6.
* IC is large enough that VCAS and the cascode lines settle before the gate lines at wake-up, so no
* cell conducts before its cascode is biased (design review DR-2).
* The legs need no power-down switch of their own: pdpark parks VBP at VDD, which turns both off,
* and parks VCAS at VSS. PD and PDB stay ports for the block's interface; they are not used inside.
.subckt biasgen VDD VSS VBP VCAS IM PD PDB
Xmpim IM VBP VDD VDD sg13_lv_pmos w=16u l=2u ng=8 $ 8 units of MP1 (2u/2u): IM = 8 I_REF
Xmpic VCAS VBP VDD VDD sg13_lv_pmos w=6u l=2u ng=3 $ 3 units of MP1: IC = 3 I_REF
* VCAS diode stack: MNC1 in weak inversion (W/L = 10 at 3 uA) over MNC2 in moderate inversion
* (W/L = 2). The sum of their VGS falls with temperature a little faster than the cascodes' VGS,
* so V_X runs from 0.30-0.31 V at ss_cold through 0.25 V at tt to 0.20-0.21 V at ff_hot (dc
* bench, schematic): highest where the compliance row binds and lowest where the master cascode's
* headroom (GL - V_X) is least.
* A stack also makes VCAS insensitive to IC near its final value, so VCL/VCH reach 99% before
* GL/GH at wake-up (DR-2).
Xmnc1 VCAS VCAS yc VSS sg13_lv_nmos w=10u l=1u ng=2 $ weak inversion, sets V_X's fall with T
Xmnc2 yc yc VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ moderate inversion, sets the V_X level
.ends biasgen
