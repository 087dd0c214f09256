viobiasdac loopgain: the beta multiplier's loop gain, broken at MP2's gate
* T = v(vbp)/v(vbpm) is positive feedback: the loop holds only with |T| < 1.
.include ../spice/viobiasdac.sp
.param range_hi=0

.include chan.sp

vdd vddn 0 {vdd}
vld vddl 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vrga rgas 0 {vdd*range_hi}
vrgb rgbs 0 {vdd*(1-range_hi)}
* the intact copy, woken by PD falling at 0.5 us; A in {range_hi}, B in the other, every code 31
vpd pds 0 dc 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
xa ioa d4a d3a d2a d1a d0a rga pda hi hi hi hi hi rgas pds vddl chan rh={range_hi}
xb iob d4b d3b d2b d1b d0b rgb pdb hi hi hi hi hi rgbs pds vddl chan rh={1-range_hi}
xdut vddn 0 ioa d4a d3a d2a d1a d0a rga pda iob d4b d3b d2b d1b d0b rgb pdb viobiasdac

* the broken copy: the IP's own wiring with VBPM its own node, PD held low
xab ioab d4ab d3ab d2ab d1ab d0ab rgab pdab hi hi hi hi hi rgas lo vddl chan rh={range_hi}
xbb iobb d4bb d3bb d2bb d1bb d0bb rgbb pdbb hi hi hi hi hi rgbs lo vddl chan rh={1-range_hi}
xbrk vddn 0 ioab d4ab d3ab d2ab d1ab d0ab rgab pdab iobb d4bb d3bb d2bb d1bb d0bb rgbb pdbb
+ vbp vbpm vbp vbnb im_a im_a im_b im_b viobiasdac_taps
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
