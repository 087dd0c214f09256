viobiasdac core_gain: each channel's full-scale current over its master's current
.include ../spice/viobiasdac.sp
.param range_hi=0
.csparam rh={range_hi}

.include chan.sp

vdd vddn 0 {vdd}
vld vddl 0 {vdd}
vhi hi 0 {vdd}
* A in range_hi, B in the other range
vrga rgas 0 {vdd*range_hi}
vrgb rgbs 0 {vdd*(1-range_hi)}
vpd pds 0 dc 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

xa ioa d4a d3a d2a d1a d0a rga pda hi hi hi hi hi rgas pds vddl chan rh={range_hi}
xb iob d4b d3b d2b d1b d0b rgb pdb hi hi hi hi hi rgbs pds vddl chan rh={1-range_hi}
* the IP with a meter in each channel's IM
xip vddn 0 ioa d4a d3a d2a d1a d0a rga pda iob d4b d3b d2b d1b d0b rgb pdb
+ vbp vbp vbp vbn lega ima legb imb viobiasdac_taps
vmta lega ima 0
vmtb legb imb 0

.control
save i(v.xa.vim) i(v.xb.vim) i(vmta) i(vmtb)
tran 5n 8u 0 20n
let tend = time[length(time)-1]
if tend < 7.99e-6
  echo "core_gain: the transient stopped at $&tend s; no figure"
else
  meas tran iout_a avg i(v.xa.vim) from=7.5u to=8u
  meas tran im_a avg i(vmta) from=7.5u to=8u
  meas tran iout_b avg i(v.xb.vim) from=7.5u to=8u
  meas tran im_b avg i(vmtb) from=7.5u to=8u
  let nominal_a = 31/16 + (31/2 - 31/16)*rh
  let nominal_b = 31/16 + (31/2 - 31/16)*(1-rh)
  let gain_rel = iout_a/im_a/nominal_a
  print gain_rel
  let gain_rel = iout_b/im_b/nominal_b
  print gain_rel
  let iout_a_ua = iout_a*1e6
  let im_a_ua = im_a*1e6
  let iout_b_ua = iout_b*1e6
  let im_b_ua = im_b*1e6
  print iout_a_ua im_a_ua iout_b_ua im_b_ua
end
quit
.endc
.end
