viobiasdac loopgain: the beta multiplier's loop gain, broken at MP2's gate
* T = v(vbp)/v(vbpm) is positive feedback: the loop holds only with |T| < 1.
.include ../spice/viobiasdac.sp
.param range_hi=0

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

vdd vddn 0 {vdd}
vld vddl 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vrga rgas 0 {vdd*range_hi}
vrgb rgbs 0 {vdd*(1-range_hi)}
* the intact copy, woken by PD falling at 0.5 us; A in {range_hi}, B in the other, every code 31
vpd pds 0 dc 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
xa ioa d4a d3a d2a d1a d0a rga pda hi rgas pds vddl chan rh={range_hi}
xb iob d4b d3b d2b d1b d0b rgb pdb hi rgbs pds vddl chan rh={1-range_hi}
xdut vddn 0 ioa d4a d3a d2a d1a d0a rga pda iob d4b d3b d2b d1b d0b rgb pdb viobiasdac

* the broken copy: the IP's own wiring with VBPM its own node, PD held low
xab ioab d4ab d3ab d2ab d1ab d0ab rgab pdab hi rgas lo vddl chan rh={range_hi}
xbb iobb d4bb d3bb d2bb d1bb d0bb rgbb pdbb hi rgbs lo vddl chan rh={1-range_hi}
xbrk vddn 0 ioab d4ab d3ab d2ab d1ab d0ab rgab pdab iobb d4bb d3bb d2bb d1bb d0bb rgbb pdbb
+ vbp vbpm im_a im_a im_b im_b viobiasdac_taps
* the break: DC through L, AC through C
* Set to 1 GH and 1 F only after the transient: such values stall its time step, and neither moves
* the operating point.
lbrk vbp vbpm 1u
cbrk vbpm acin 1f
vac acin 0 dc 0 ac 1
* replica of MP2's gate on VBP
xrep 0 vbp vddn vddn sg13_lv_pmos w=2u l=2u ng=1

.control
save @n.xdut.xip.xref.xmn1.nsg13_lv_nmos[ids] @n.xbrk.xref.xmn1.nsg13_lv_nmos[ids] v(vbp) v(vbpm)
tran 20n 12u 0 50n
let tend = time[length(time)-1]
if tend < 11.99e-6
  echo "loopgain: the transient stopped at $&tend s; no figure"
  quit
end
meas tran ireftr avg @n.xdut.xip.xref.xmn1.nsg13_lv_nmos[ids] from=11.5u to=12u
set tplot = $curplot
op
let irefop = @n.xbrk.xref.xmn1.nsg13_lv_nmos[ids]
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
