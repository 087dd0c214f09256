viobiasdac match: the two channels' full-scale currents against each other, both in one range
.include ../spice/viobiasdac.sp
.param range_hi=0

.include chan.sp

vdd vddn 0 {vdd}
vld vddl 0 {vdd}
vhi hi 0 {vdd}
vrg rgs 0 {vdd*range_hi}
vpd pds 0 dc 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
xa ioa d4a d3a d2a d1a d0a rga pda hi hi hi hi hi rgs pds vddl chan rh={range_hi}
xb iob d4b d3b d2b d1b d0b rgb pdb hi hi hi hi hi rgs pds vddl chan rh={range_hi}
xdut vddn 0 ioa d4a d3a d2a d1a d0a rga pda iob d4b d3b d2b d1b d0b rgb pdb viobiasdac

.control
save i(v.xa.vim) i(v.xb.vim) @n.xdut.xip.xref.xmn1.nsg13_lv_nmos[ids]
tran 20n 6u 0 50n
let tend = time[length(time)-1]
if tend < 5.99e-6
  echo "match: the transient stopped at $&tend s; no figure"
else
  meas tran ia avg i(v.xa.vim) from=5.5u to=6u
  meas tran ib avg i(v.xb.vim) from=5.5u to=6u
  meas tran iref avg @n.xdut.xip.xref.xmn1.nsg13_lv_nmos[ids] from=5.5u to=6u
  let ch_match_pct = 200*(ia - ib)/(ia + ib)
  print ch_match_pct
  * each channel's gain over the reference, for the split of the spread
  let gain_a = ia/iref
  let gain_b = ib/iref
  let ia_ua = ia*1e6
  let ib_ua = ib*1e6
  let iref_ua = iref*1e6
  print gain_a gain_b ia_ua ib_ua iref_ua
end
quit
.endc
.end
