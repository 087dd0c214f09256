viobiasdac supply_sens: full-scale change from a 1.08 V to a 1.32 V supply, both channels, each range
* The bench sets its own supplies; process and temperature are the corner's.
.include ../spice/viobiasdac.sp

.include chan.sp

* supplies, also loads and input highs
vsl vsl 0 1.08
vsh vsh 0 1.32
vpdl pdls 0 dc 0 pwl(0 1.08 1u 1.08 1.001u 0)
vpdh pdhs 0 dc 0 pwl(0 1.32 1u 1.32 1.001u 0)
vlo lo 0 0
* supply-pin meters
vs1 vsl vdd1 0
vs2 vsh vdd2 0

* copy 1 at 1.08 V, copy 2 at 1.32 V: A low, B high, both at code 31
xa1 ioa1 d4a1 d3a1 d2a1 d1a1 d0a1 rga1 pda1 vsl vsl vsl vsl vsl lo pdls vsl chan rh=0
xb1 iob1 d4b1 d3b1 d2b1 d1b1 d0b1 rgb1 pdb1 vsl vsl vsl vsl vsl vsl pdls vsl chan rh=1
xip1 vdd1 0 ioa1 d4a1 d3a1 d2a1 d1a1 d0a1 rga1 pda1 iob1 d4b1 d3b1 d2b1 d1b1 d0b1 rgb1 pdb1 viobiasdac
xa2 ioa2 d4a2 d3a2 d2a2 d1a2 d0a2 rga2 pda2 vsh vsh vsh vsh vsh lo pdhs vsh chan rh=0
xb2 iob2 d4b2 d3b2 d2b2 d1b2 d0b2 rgb2 pdb2 vsh vsh vsh vsh vsh vsh pdhs vsh chan rh=1
xip2 vdd2 0 ioa2 d4a2 d3a2 d2a2 d1a2 d0a2 rga2 pda2 iob2 d4b2 d3b2 d2b2 d1b2 d0b2 rgb2 pdb2 viobiasdac

.control
save i(v.xa1.vim) i(v.xb1.vim) i(v.xa2.vim) i(v.xb2.vim) i(vs1) i(vs2)
+ @n.xip1.xip.xref.xmn1.nsg13_lv_nmos[ids] @n.xip2.xip.xref.xmn1.nsg13_lv_nmos[ids]
tran 20n 8u 0 50n
let tend = time[length(time)-1]
if tend < 7.99e-6
  echo "supply_sens: the transient stopped at $&tend s; no figure"
else
  meas tran la avg i(v.xa1.vim) from=7u to=8u
  meas tran ha avg i(v.xb1.vim) from=7u to=8u
  meas tran lb avg i(v.xa2.vim) from=7u to=8u
  meas tran hb avg i(v.xb2.vim) from=7u to=8u
  * A in the low range, B in the high range
  let fs_delta_pct = 100*abs(lb - la)/la
  print fs_delta_pct
  let fs_delta_pct = 100*abs(hb - ha)/ha
  print fs_delta_pct
  let fs_lo_108_ua = la*1e6
  let fs_lo_132_ua = lb*1e6
  let fs_hi_108_ua = ha*1e6
  let fs_hi_132_ua = hb*1e6
  print fs_lo_108_ua fs_lo_132_ua fs_hi_108_ua fs_hi_132_ua
  meas tran sa avg i(vs1) from=7u to=8u
  meas tran sb avg i(vs2) from=7u to=8u
  let idd_108_ua = sa*1e6
  let idd_132_ua = sb*1e6
  print idd_108_ua idd_132_ua
  meas tran ra avg @n.xip1.xip.xref.xmn1.nsg13_lv_nmos[ids] from=7u to=8u
  meas tran rb avg @n.xip2.xip.xref.xmn1.nsg13_lv_nmos[ids] from=7u to=8u
  let iref_108_ua = ra*1e6
  let iref_132_ua = rb*1e6
  let iref_delta_pct = 100*abs(rb - ra)/ra
  print iref_108_ua iref_132_ua iref_delta_pct
end
quit
.endc
.end
