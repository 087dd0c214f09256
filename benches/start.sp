viobiasdac start: injector pulses and time to 1% after a 10 ns supply ramp and after a power-down release
.include ../spice/viobiasdac.sp
* sleep before the release: 2 us, or 2n for the PD glitch case; extra capacitance on VBP
.param pdw=2u cvbp=0
.csparam vsup={vdd}
.csparam tsl={pdw}

* one channel's pins through 1 kOhm from the bench's nodes, and its load from vddl
.subckt chan io d4 d3 d2 d1 d0 rg pd cds rgs pds vddl rh=0
rd4 d4 cds 1k
rd3 d3 cds 1k
rd2 d2 cds 1k
rd1 d1 cds 1k
rd0 d0 cds 1k
rrg rg rgs 1k
rpd pd pds 1k
vim ld io 0
* load: 8 um a finger, 1 finger low and 8 high
xld ld ld vddl vddl sg13_lv_pmos w={8u+56u*rh} l=1u ng={1+7*rh}
cld ld 0 2p
.ends chan

* 10 ns ramp at 0.1 us; both asleep from 4 us for pdw, released at 4 us + pdw
* High pins follow the ramping supply, so none sits above it.
vdd vddn 0 pwl(0 0 0.1u 0 0.11u {vdd})
vlo lo 0 0
vpd pds 0 pwl(0 0 4u 0 4.001u {vdd} {4u+pdw} {vdd} {4.001u+pdw} 0)
* every code 31, A low, B high
xa ioa d4a d3a d2a d1a d0a rga pda vddn lo pds vddn chan rh=0
xb iob d4b d3b d2b d1b d0b rgb pdb vddn vddn pds vddn chan rh=1
xdut vddn 0 ioa d4a d3a d2a d1a d0a rga pda iob d4b d3b d2b d1b d0b rgb pdb
+ vbp vbp im_a im_a im_b im_b viobiasdac_taps
cvbp vbp vddn {cvbp+1e-18}

.control
save i(v.xa.vim) i(v.xb.vim) v(xdut.xsu.g) v(pds) v(vbp) v(xdut.vbn)
* The injector fires in a few ns and its gate line is a regenerative step: with longer steps
* ngspice stops on 'timestep too small' there.
let tstop = 8e-6 + tsl
tran 1n $&tstop 0 2n
let n = length(time)-1
let tend = time[n]
if tend < 7.99e-6 + tsl
  echo "start: the transient stopped at $&tend s; no figure"
  quit
end
let idx = vector(length(time))
let gi = v(xdut.xsu.g) gt 0.5*vsup
let rise = (gi[1,n] - gi[0,n-1]) gt 0.5
let tr = time[1,n]
* injector pulses per event
let e1 = (tr gt 0.05e-6) * (tr lt 4e-6)
let e2 = (tr gt 4e-6) * (tr lt 8e-6 + tsl)
let inj_pulses = mean(rise*e1)*(n)
print inj_pulses
let inj_pulses = mean(rise*e2)*(n)
print inj_pulses
* last exit from 1% of final, from the ramp's start and from the PD pin's 50% point
let t0r = 0.1e-6
let t0p = 4.0005e-6 + tsl
meas tran ia_r avg i(v.xa.vim) from=3.5u to=4u
meas tran ib_r avg i(v.xb.vim) from=3.5u to=4u
let tfa = 7.5e-6 + tsl
meas tran ia_p avg i(v.xa.vim) from=$&tfa to=$&tstop
meas tran ib_p avg i(v.xb.vim) from=$&tfa to=$&tstop
let ia = i(v.xa.vim)
let ib = i(v.xb.vim)
let oa = (abs(ia - ia_r) gt 0.01*ia_r) * (time lt 3.5e-6)
let ob = (abs(ib - ib_r) gt 0.01*ib_r) * (time lt 3.5e-6)
let t_1pct_us = (time[vecmax(oa*idx)+1] - t0r)*1e6
print t_1pct_us
let t_1pct_us = (time[vecmax(ob*idx)+1] - t0r)*1e6
print t_1pct_us
let oa = (abs(ia - ia_p) gt 0.01*ia_p) * (time gt 4e-6 + tsl) * (time lt 7.5e-6 + tsl)
let ob = (abs(ib - ib_p) gt 0.01*ib_p) * (time gt 4e-6 + tsl) * (time lt 7.5e-6 + tsl)
let t_1pct_us = (time[vecmax(oa*idx)+1] - t0p)*1e6
print t_1pct_us
let t_1pct_us = (time[vecmax(ob*idx)+1] - t0p)*1e6
print t_1pct_us
let ia_ramp_ua = ia_r*1e6
let ib_ramp_ua = ib_r*1e6
let ia_pd_ua = ia_p*1e6
let ib_pd_ua = ib_p*1e6
print ia_ramp_ua ib_ramp_ua ia_pd_ua ib_pd_ua
quit
.endc
.end
