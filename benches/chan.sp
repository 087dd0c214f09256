* one channel's pins through 1 kOhm from the bench's nodes, and its load from vddl
.subckt chan io d4 d3 d2 d1 d0 rg pd d4s d3s d2s d1s d0s rgs pds vddl rh=0
rd4 d4 d4s 1k
rd3 d3 d3s 1k
rd2 d2 d2s 1k
rd1 d1 d1s 1k
rd0 d0 d0s 1k
rrg rg rgs 1k
rpd pd pds 1k
vim ld io 0
* load: 8 um a finger, 1 finger low and 8 high
xld ld ld vddl vddl sg13_lv_pmos w={8u+56u*rh} l=1u ng={1+7*rh}
cld ld 0 2p
.ends chan
