viobiasdac pd: power-down current into the supply pin, output held at 0.7 V
.include ../spice/viobiasdac.sp

vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vfo fo 0 0.7
* copy a: low range, code 0
rpda pda hi 1k
rrga rga lo 1k
rd4a d4a lo 1k
rd3a d3a lo 1k
rd2a d2a lo 1k
rd1a d1a lo 1k
rd0a d0a lo 1k
xa vdda 0 ioa d4a d3a d2a d1a d0a rga pda viobiasdac
vima fo ioa 0

* copy b: low range, code 31
rpdb pdb hi 1k
rrgb rgb lo 1k
rd4b d4b hi 1k
rd3b d3b hi 1k
rd2b d2b hi 1k
rd1b d1b hi 1k
rd0b d0b hi 1k
xb vddb 0 iob d4b d3b d2b d1b d0b rgb pdb viobiasdac
vimb fo iob 0

* copy c: high range, code 0
rpdc pdc hi 1k
rrgc rgc hi 1k
rd4c d4c lo 1k
rd3c d3c lo 1k
rd2c d2c lo 1k
rd1c d1c lo 1k
rd0c d0c lo 1k
xc vddc 0 ioc d4c d3c d2c d1c d0c rgc pdc viobiasdac
vimc fo ioc 0

* copy d: high range, code 31
rpdd pdd hi 1k
rrgd rgd hi 1k
rd4d d4d hi 1k
rd3d d3d hi 1k
rd2d d2d hi 1k
rd1d d1d hi 1k
rd0d d0d hi 1k
xd vddd 0 iod d4d d3d d2d d1d d0d rgd pdd viobiasdac
vimd fo iod 0

.control
save i(vdda) i(vddb) i(vddc) i(vddd) i(vima) i(vimb) i(vimc) i(vimd)
+ @n.xd.xref.xmn2.nsg13_lv_nmos[ids] @n.xd.xref.xmsw.nsg13_lv_nmos[ids]
+ @n.xd.xref.xmn1.nsg13_lv_nmos[ids] @n.xd.xref.xmp1.nsg13_lv_pmos[ids]
+ @n.xd.xref.xmp2.nsg13_lv_pmos[ids] @n.xd.xsu.xminj.nsg13_lv_nmos[ids]
+ @n.xd.xsu.xmpu1.nsg13_lv_pmos[ids] @n.xd.xsu.xmjn.nsg13_lv_pmos[ids]
+ @n.xd.xbias.xmpim.nsg13_lv_pmos[ids]
+ @n.xd.xbias.xmpic.nsg13_lv_pmos[ids] @n.xd.xpark.xpkbp.nsg13_lv_pmos[ids]
* PD = 1 throughout; means over the last 0.5 us
tran 10n 2u 0 50n
let tend = time[length(time)-1]
if tend < 1.99e-6
  echo "pd: the transient stopped at $&tend s; no figure"
else
  * pin currents: -i(v)
  meas tran sa avg i(vdda) from=1.5u to=2u
  meas tran sb avg i(vddb) from=1.5u to=2u
  meas tran sc avg i(vddc) from=1.5u to=2u
  meas tran sd avg i(vddd) from=1.5u to=2u
  let ipd_lo0_na = -sa*1e9
  let ipd_lo31_na = -sb*1e9
  let ipd_hi0_na = -sc*1e9
  let ipd_hi31_na = -sd*1e9
  let ipd_na = ipd_lo0_na
  print ipd_na
  let ipd_na = ipd_lo31_na
  print ipd_na
  let ipd_na = ipd_hi0_na
  print ipd_na
  let ipd_na = ipd_hi31_na
  print ipd_na
  print ipd_lo0_na ipd_lo31_na ipd_hi0_na ipd_hi31_na
  * leakage into IOUT at 0.7 V
  meas tran ma avg i(vima) from=1.5u to=2u
  meas tran mb avg i(vimb) from=1.5u to=2u
  meas tran mc avg i(vimc) from=1.5u to=2u
  meas tran md avg i(vimd) from=1.5u to=2u
  let iout_pd_lo0_na = ma*1e9
  let iout_pd_lo31_na = mb*1e9
  let iout_pd_hi0_na = mc*1e9
  let iout_pd_hi31_na = md*1e9
  print iout_pd_lo0_na iout_pd_lo31_na iout_pd_hi0_na iout_pd_hi31_na
  * contributors in copy d
  let n = length(time)-1
  let c_mn2_na = abs(@n.xd.xref.xmn2.nsg13_lv_nmos[ids][n])*1e9
  let c_msw_na = abs(@n.xd.xref.xmsw.nsg13_lv_nmos[ids][n])*1e9
  let c_mn1_na = abs(@n.xd.xref.xmn1.nsg13_lv_nmos[ids][n])*1e9
  let c_mp1_na = abs(@n.xd.xref.xmp1.nsg13_lv_pmos[ids][n])*1e9
  let c_mp2_na = abs(@n.xd.xref.xmp2.nsg13_lv_pmos[ids][n])*1e9
  let c_minj_na = abs(@n.xd.xsu.xminj.nsg13_lv_nmos[ids][n])*1e9
  let c_mpu_na = abs(@n.xd.xsu.xmpu1.nsg13_lv_pmos[ids][n])*1e9
  let c_mjn_na = abs(@n.xd.xsu.xmjn.nsg13_lv_pmos[ids][n])*1e9
  let c_mpim_na = abs(@n.xd.xbias.xmpim.nsg13_lv_pmos[ids][n])*1e9
  let c_mpic_na = abs(@n.xd.xbias.xmpic.nsg13_lv_pmos[ids][n])*1e9
  let c_pkbp_na = abs(@n.xd.xpark.xpkbp.nsg13_lv_pmos[ids][n])*1e9
  print c_mn2_na c_msw_na c_mn1_na c_mp1_na c_mp2_na c_minj_na c_mpu_na c_mjn_na c_mpim_na c_mpic_na c_pkbp_na
end
quit
.endc
.end
