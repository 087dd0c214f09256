viobiasdac loopgain: the beta multiplier's loop gain, broken at MP2's gate
* T = v(vbp)/v(vbpm) is positive feedback: the loop holds only with |T| < 1.
.include ../spice/viobiasdac.sp
.param range_hi=0

vdd vddn 0 {vdd}
vld vddl 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vrg rgs 0 {vdd*range_hi}

* the intact copy, woken by PD falling at 0.5 us
vpd pds 0 dc 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rpd pd pds 1k
rrg rg rgs 1k
rd4 d4 hi 1k
rd3 d3 hi 1k
rd2 d2 hi 1k
rd1 d1 hi 1k
rd0 d0 hi 1k
xdut vddn 0 io d4 d3 d2 d1 d0 rg pd viobiasdac
vim ld io 0
xld ld ld vddl vddl sg13_lv_pmos w={8u+56u*range_hi} l=1u ng={1+7*range_hi}
cld ld 0 2p

* the broken copy: the IP's blocks, VBPM its own node, PD held low
rpdb pdb lo 1k
rrgb rgb rgs 1k
rd4b d4b hi 1k
rd3b d3b hi 1k
rd2b d2b hi 1k
rd1b d1b hi 1k
rd0b d0b hi 1k
xref vddn 0 vbp vbn pdb pdbb vbpm bmref
xsu vddn 0 vbp vbn pdb pdbb startup
xbias vddn 0 vbp vcas im pdb pdbb biasgen
xsteer vddn 0 im vcas gl gh vcl vch gl4 gl3 gl2 gl1 gl0 gh4 gh3 gh2 gh1 gh0 d4b d3b d2b d1b d0b
+ rgb pdb steer
xpark vddn 0 pdb pdbb vbp vbn vcas gl gh vcl vch pdpark
xcore iob 0 gl gh gl4 gl3 gl2 gl1 gl0 gh4 gh3 gh2 gh1 gh0 vcl vch dac_core
vimb ldb iob 0
xldb ldb ldb vddl vddl sg13_lv_pmos w={8u+56u*range_hi} l=1u ng={1+7*range_hi}
cldb ldb 0 2p
* the break: DC through L, AC through C
* Set to 1 GH and 1 F only after the transient: such values stall its time step, and neither moves
* the operating point.
lbrk vbp vbpm 1u
cbrk vbpm acin 1f
vac acin 0 dc 0 ac 1
* replica of MP2's gate on VBP
xrep 0 vbp vddn vddn sg13_lv_pmos w=2u l=2u ng=1

.control
save @n.xdut.xref.xmn1.nsg13_lv_nmos[ids] @n.xref.xmn1.nsg13_lv_nmos[ids] v(vbp) v(vbpm)
tran 20n 12u 0 50n
let tend = time[length(time)-1]
if tend < 11.99e-6
  echo "loopgain: the transient stopped at $&tend s; no figure"
  quit
end
meas tran ireftr avg @n.xdut.xref.xmn1.nsg13_lv_nmos[ids] from=11.5u to=12u
set tplot = $curplot
op
let irefop = @n.xref.xmn1.nsg13_lv_nmos[ids]
let err = abs(irefop - {$tplot}.ireftr)/{$tplot}.ireftr
let iref_op_vs_tran_pct = 100*err
print iref_op_vs_tran_pct
if err > 1e-3
  echo "loopgain: the broken copy's I_REF differs from the woken IP's by more than 0.1%; no figure"
else
  let iref_ua = irefop*1e6
  print iref_ua
  alter lbrk = 1e9
  alter cbrk = 1
  ac dec 20 1 10G
  let t = v(vbp)/v(vbpm)
  let tm = mag(t)
  let lg_peak = vecmax(tm)
  let lg_dc = tm[0]
  let idx = vector(length(frequency))
  let kpk = vecmax(idx*(tm ge lg_peak))
  let f_peak_hz = real(frequency[kpk])
  let ph = cph(t)
  let ph_dc_deg = 180/pi*ph[0]
  print lg_peak lg_dc f_peak_hz ph_dc_deg
end
quit
.endc
.end
