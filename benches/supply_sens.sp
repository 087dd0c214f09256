viobiasdac supply_sens: full-scale change from a 1.08 V to a 1.32 V supply, each range
* The bench sets its own supplies; process and temperature are the corner's.
.include ../spice/viobiasdac.sp

* supplies, also loads and input highs
vsl vsl 0 1.08
vsh vsh 0 1.32
vpdl pdls 0 dc 0 pwl(0 1.08 1u 1.08 1.001u 0)
vpdh pdhs 0 dc 0 pwl(0 1.32 1u 1.32 1.001u 0)
vlo lo 0 0
* supply-pin meters
vsa vsl vdda 0
vsb vsh vddb 0
vsc vsl vddc 0
vsd vsh vddd 0

* copy a: low range, 1.08 V
rpda pda pdls 1k
rrga rga lo 1k
rd4a d4a vsl 1k
rd3a d3a vsl 1k
rd2a d2a vsl 1k
rd1a d1a vsl 1k
rd0a d0a vsl 1k
xa vdda 0 ioa d4a d3a d2a d1a d0a rga pda viobiasdac
vima lda ioa 0
xlda lda lda vsl vsl sg13_lv_pmos w=8u l=1u ng=1
clda lda 0 2p

* copy b: low range, 1.32 V
rpdb pdb pdhs 1k
rrgb rgb lo 1k
rd4b d4b vsh 1k
rd3b d3b vsh 1k
rd2b d2b vsh 1k
rd1b d1b vsh 1k
rd0b d0b vsh 1k
xb vddb 0 iob d4b d3b d2b d1b d0b rgb pdb viobiasdac
vimb ldb iob 0
xldb ldb ldb vsh vsh sg13_lv_pmos w=8u l=1u ng=1
cldb ldb 0 2p

* copy c: high range, 1.08 V
rpdc pdc pdls 1k
rrgc rgc vsl 1k
rd4c d4c vsl 1k
rd3c d3c vsl 1k
rd2c d2c vsl 1k
rd1c d1c vsl 1k
rd0c d0c vsl 1k
xc vddc 0 ioc d4c d3c d2c d1c d0c rgc pdc viobiasdac
vimc ldc ioc 0
xldc ldc ldc vsl vsl sg13_lv_pmos w=64u l=1u ng=8
cldc ldc 0 2p

* copy d: high range, 1.32 V
rpdd pdd pdhs 1k
rrgd rgd vsh 1k
rd4d d4d vsh 1k
rd3d d3d vsh 1k
rd2d d2d vsh 1k
rd1d d1d vsh 1k
rd0d d0d vsh 1k
xd vddd 0 iod d4d d3d d2d d1d d0d rgd pdd viobiasdac
vimd ldd iod 0
xldd ldd ldd vsh vsh sg13_lv_pmos w=64u l=1u ng=8
cldd ldd 0 2p

.control
save i(vima) i(vimb) i(vimc) i(vimd) i(vsa) i(vsb) i(vsc) i(vsd)
+ @n.xa.xref.xmn1.nsg13_lv_nmos[ids] @n.xb.xref.xmn1.nsg13_lv_nmos[ids]
tran 20n 16u 0 50n
let tend = time[length(time)-1]
if tend < 15.99e-6
  echo "supply_sens: the transient stopped at $&tend s; no figure"
else
  meas tran ia avg i(vima) from=15u to=16u
  meas tran ib avg i(vimb) from=15u to=16u
  meas tran ic avg i(vimc) from=15u to=16u
  meas tran idd avg i(vimd) from=15u to=16u
  let fs_delta_pct = 100*abs(ib - ia)/ia
  print fs_delta_pct
  let fs_delta_pct = 100*abs(idd - ic)/ic
  print fs_delta_pct
  let fs_lo_108_ua = ia*1e6
  let fs_lo_132_ua = ib*1e6
  let fs_hi_108_ua = ic*1e6
  let fs_hi_132_ua = idd*1e6
  print fs_lo_108_ua fs_lo_132_ua fs_hi_108_ua fs_hi_132_ua
  meas tran sa avg i(vsa) from=15u to=16u
  meas tran sb avg i(vsb) from=15u to=16u
  meas tran sc avg i(vsc) from=15u to=16u
  meas tran sd avg i(vsd) from=15u to=16u
  let idd_lo_108_ua = sa*1e6
  let idd_lo_132_ua = sb*1e6
  let idd_hi_108_ua = sc*1e6
  let idd_hi_132_ua = sd*1e6
  print idd_lo_108_ua idd_lo_132_ua idd_hi_108_ua idd_hi_132_ua
  * I_REF at each supply, low range
  meas tran ra avg @n.xa.xref.xmn1.nsg13_lv_nmos[ids] from=15u to=16u
  meas tran rb avg @n.xb.xref.xmn1.nsg13_lv_nmos[ids] from=15u to=16u
  let iref_108_ua = ra*1e6
  let iref_132_ua = rb*1e6
  let iref_delta_pct = 100*abs(rb - ra)/ra
  print iref_108_ua iref_132_ua iref_delta_pct
end
quit
.endc
.end
