viobiasdac overshoot: both channels in the high range woken after a run and a sleep, peak over final output
.include ../spice/viobiasdac.sp
.csparam vsup={vdd}

.include chan.sp

vdd vddn 0 {vdd}
vld vddl 0 {vdd}
vhi hi 0 {vdd}
* run from 0.2 us, both asleep from 3 us, both released at 5 us
vpd pds 0 dc 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 3u 0 3.001u {vdd} 5u {vdd} 5.001u 0)
* every code 31, both high
xa ioa d4a d3a d2a d1a d0a rga pda hi hi hi hi hi hi pds vddl chan rh=1
xb iob d4b d3b d2b d1b d0b rgb pdb hi hi hi hi hi hi pds vddl chan rh=1
xdut vddn 0 ioa d4a d3a d2a d1a d0a rga pda iob d4b d3b d2b d1b d0b rgb pdb viobiasdac

.control
save i(v.xa.vim) i(v.xb.vim) v(xdut.im_a) v(xdut.im_b)
tran 5n 10u 0 20n
let tend = time[length(time)-1]
if tend < 9.99e-6
  echo "overshoot: the transient stopped at $&tend s; no figure"
  quit
end
meas tran ifa avg i(v.xa.vim) from=9.5u to=10u
meas tran ifb avg i(v.xb.vim) from=9.5u to=10u
meas tran ipa max i(v.xa.vim) from=5u to=10u
meas tran ipb max i(v.xb.vim) from=5u to=10u
let overshoot = ipa/ifa
print overshoot
let overshoot = ipb/ifb
print overshoot
* legs' drains through the sleep, over VDD
meas tran ima_pk max v(xdut.im_a) from=3u to=5u
meas tran imb_pk max v(xdut.im_b) from=3u to=5u
let im_sleep_rel = ima_pk/vsup
print im_sleep_rel
let im_sleep_rel = imb_pk/vsup
print im_sleep_rel
let ifa_ua = ifa*1e6
let ifb_ua = ifb*1e6
print ifa_ua ifb_ua
quit
.endc
.end
