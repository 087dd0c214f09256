viobiasdac core_gain: full-scale current of dac_core over its master's current
.include ../spice/viobiasdac.sp
.param range_hi=0
.csparam rh={range_hi}

vdd vddn 0 {vdd}
vld vddl 0 {vdd}
vhi hi 0 {vdd}
vrg rg 0 {vdd*range_hi}
vpd pds 0 dc 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rpd pd pds 1k

* the IP's blocks, a meter in IM
xref vddn 0 vbp vbn pd pdb vbp bmref
xsu vddn 0 vbp vbn pd pdb startup
xbias vddn 0 vbp vcas imb pd pdb biasgen
vmeter imb im 0
xsteer vddn 0 im vcas gl gh vcl vch gl4 gl3 gl2 gl1 gl0 gh4 gh3 gh2 gh1 gh0 hi hi hi hi hi rg pd steer
xpark vddn 0 pd pdb vbp vbn vcas gl gh vcl vch pdpark
xcore io 0 gl gh gl4 gl3 gl2 gl1 gl0 gh4 gh3 gh2 gh1 gh0 vcl vch dac_core
vim ld io 0
* load: 8 um a finger, 1 finger low and 8 high
xld ld ld vddl vddl sg13_lv_pmos w={8u+56u*range_hi} l=1u ng={1+7*range_hi}
cld ld 0 2p

.control
save i(vim) i(vmeter)
tran 5n 8u 0 20n
let tend = time[length(time)-1]
if tend < 7.99e-6
  echo "core_gain: the transient stopped at $&tend s; no figure"
else
  meas tran iout avg i(vim) from=7.5u to=8u
  meas tran imaster avg i(vmeter) from=7.5u to=8u
  let nominal = 31/16 + (31/2 - 31/16)*rh
  let gain = iout/imaster
  let gain_rel = gain/nominal
  let iout_ua = iout*1e6
  let imaster_ua = imaster*1e6
  print gain gain_rel iout_ua imaster_ua
end
quit
.endc
.end
