viobiasdac model characterisation: a power-down release at code 31, then every code by DC operating points
* A template: model/bench.py fills in the @...@ fields. The code drivers are those of the dnl bench
* (step i drives the Gray code of i), so the wake-up transient at step 21 is code 31.
.include @HEADER@
.include @NETLIST@
@TOP@
.param range_hi=@RANGE@
.option klu

vdd vddn 0 {vdd}
vld vddl 0 {vdd}
vrg rgs 0 {vdd*range_hi}
* PD falls at 2 us
vpd pds 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
* code step: 21 is Gray code 31
vcode code 0 21
bd4 d4s 0 v={vdd}*abs(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32) - floor((v(code)+0.5)/32))
bd3 d3s 0 v={vdd}*abs(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16) - floor((v(code)+0.5)/16) + 2*floor((v(code)+0.5)/32))
bd2 d2s 0 v={vdd}*abs(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8) - floor((v(code)+0.5)/8) + 2*floor((v(code)+0.5)/16))
bd1 d1s 0 v={vdd}*abs(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4) - floor((v(code)+0.5)/4) + 2*floor((v(code)+0.5)/8))
bd0 d0s 0 v={vdd}*abs(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2) - floor((v(code)+0.5)/2) + 2*floor((v(code)+0.5)/4))
rpd pd pds 1k
rrg rg rgs 1k
rd4 d4 d4s 1k
rd3 d3 d3s 1k
rd2 d2 d2s 1k
rd1 d1 d1s 1k
rd0 d0 d0s 1k
xdut vddn 0 io d4 d3 d2 d1 d0 rg pd viobiasdac
vim ld io 0
* load: 8 um a finger, 1 finger low and 8 high
xld ld ld vddl vddl sg13_lv_pmos w={8u+56u*range_hi} l=1u ng={1+7*range_hi}
cld ld 0 2p

.control
set wr_singlescale
set wr_vecnames
save i(vim) v(pd) @n.xdut.xref.xmn1.nsg13_lv_nmos[ids] v(d4s) v(d3s) v(d2s) v(d1s) v(d0s)
* 30 us after the edge: over 10x the expected settling
tran 5n 32u 0 20n
wrdata wake.txt i(vim) v(pd) @n.xdut.xref.xmn1.nsg13_lv_nmos[ids]
* code sweep; a failed point goes straight to gmin stepping
option noopiter
dc vcode 0 31 1
wrdata codes.txt i(vim) @n.xdut.xref.xmn1.nsg13_lv_nmos[ids] v(d4s) v(d3s) v(d2s) v(d1s) v(d0s)
quit
.endc
.end
