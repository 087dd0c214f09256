viobiasdac model characterisation: a cold wake of A, a warm wake of B, then every code of both by DC operating points
* A template: model/bench.py fills in the @...@ fields. A is in range @RANGE@ and B in the other, so
* two runs cover each channel in each range. The code drivers are those of the dnl bench (step i
* drives the Gray code of i), so the transient's step 21 is code 31.
.include @HEADER@
.include @NETLIST@
@TOP@
.param range_hi=@RANGE@

.include @ROOT@/benches/chan.sp

vdd vddn 0 {vdd}
vld vddl 0 {vdd}
vrga rgas 0 {vdd*range_hi}
vrgb rgbs 0 {vdd*(1-range_hi)}
* PD_A falls at 1 us with the reference asleep; PD_B at 5 us with it running; both 0 in the sweep
vpda pdas 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vpdb pdbs 0 dc 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
* code step: 21 is Gray code 31
vcode code 0 21
bd4 d4s 0 v={vdd}*abs(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32) - floor((v(code)+0.5)/32))
bd3 d3s 0 v={vdd}*abs(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16) - floor((v(code)+0.5)/16) + 2*floor((v(code)+0.5)/32))
bd2 d2s 0 v={vdd}*abs(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8) - floor((v(code)+0.5)/8) + 2*floor((v(code)+0.5)/16))
bd1 d1s 0 v={vdd}*abs(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4) - floor((v(code)+0.5)/4) + 2*floor((v(code)+0.5)/8))
bd0 d0s 0 v={vdd}*abs(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2) - floor((v(code)+0.5)/2) + 2*floor((v(code)+0.5)/4))

xa ioa d4a d3a d2a d1a d0a rga pda d4s d3s d2s d1s d0s rgas pdas vddl chan rh={range_hi}
xb iob d4b d3b d2b d1b d0b rgb pdb d4s d3s d2s d1s d0s rgbs pdbs vddl chan rh={1-range_hi}
xdut vddn 0 ioa d4a d3a d2a d1a d0a rga pda iob d4b d3b d2b d1b d0b rgb pdb viobiasdac

.control
set wr_singlescale
set wr_vecnames
save i(v.xa.vim) i(v.xb.vim) v(pdas) v(pdbs) @n.xdut.xip.xref.xmn1.nsg13_lv_nmos[ids]
+ v(d4s) v(d3s) v(d2s) v(d1s) v(d0s)
* 4 us after each edge: about 4x the slowest wake and 20 of its time constants
tran 5n 9u 0 20n
wrdata wake.txt i(v.xa.vim) i(v.xb.vim) v(pdas) v(pdbs) @n.xdut.xip.xref.xmn1.nsg13_lv_nmos[ids]
* code sweep
dc vcode 0 31 1
wrdata codes.txt i(v.xa.vim) i(v.xb.vim) @n.xdut.xip.xref.xmn1.nsg13_lv_nmos[ids]
+ v(d4s) v(d3s) v(d2s) v(d1s) v(d0s)
quit
.endc
.end
