viobiasdac dc: full scale and code 0 in each range, steady state after a power-down release
.include ../spice/viobiasdac.sp
.param range_hi=0

* supplies: IP, loads, input high level
vdd vddn 0 {vdd}
vld vddl 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
* power-down released at 1 us
vpd pds 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* copy a: low range, code 31
rpda pda pds 1k
rrga rga lo 1k
rd4a d4a hi 1k
rd3a d3a hi 1k
rd2a d2a hi 1k
rd1a d1a hi 1k
rd0a d0a hi 1k
xa vddn 0 ioa d4a d3a d2a d1a d0a rga pda viobiasdac
vima lda ioa 0
xlda lda lda vddl vddl sg13_lv_pmos w=8u l=1u ng=1
clda lda 0 2p

* copy b: low range, code 0
rpdb pdb pds 1k
rrgb rgb lo 1k
rd4b d4b lo 1k
rd3b d3b lo 1k
rd2b d2b lo 1k
rd1b d1b lo 1k
rd0b d0b lo 1k
xb vddn 0 iob d4b d3b d2b d1b d0b rgb pdb viobiasdac
vimb ldb iob 0
xldb ldb ldb vddl vddl sg13_lv_pmos w=8u l=1u ng=1
cldb ldb 0 2p

* copy c: high range, code 31
rpdc pdc pds 1k
rrgc rgc hi 1k
rd4c d4c hi 1k
rd3c d3c hi 1k
rd2c d2c hi 1k
rd1c d1c hi 1k
rd0c d0c hi 1k
xc vddn 0 ioc d4c d3c d2c d1c d0c rgc pdc viobiasdac
vimc ldc ioc 0
xldc ldc ldc vddl vddl sg13_lv_pmos w=64u l=1u ng=8
cldc ldc 0 2p

* copy d: high range, code 0
rpdd pdd pds 1k
rrgd rgd hi 1k
rd4d d4d lo 1k
rd3d d3d lo 1k
rd2d d2d lo 1k
rd1d d1d lo 1k
rd0d d0d lo 1k
xd vddn 0 iod d4d d3d d2d d1d d0d rgd pdd viobiasdac
vimd ldd iod 0
xldd ldd ldd vddl vddl sg13_lv_pmos w=64u l=1u ng=8
cldd ldd 0 2p

.control
save i(vima) i(vimb) i(vimc) i(vimd) v(lda) v(ldc)
+ v(xa.gl) v(xa.vcl) v(xa.vcas) v(xc.gh) v(xc.vch) v(xc.vcas)
tran 20n 16u 0 50n
let tend = time[length(time)-1]
if tend < 15.99e-6
  echo "dc: the transient stopped at $&tend s; no figure"
else
  meas tran ifs_lo avg i(vima) from=15u to=16u
  meas tran i0_lo avg i(vimb) from=15u to=16u
  meas tran ifs_hi avg i(vimc) from=15u to=16u
  meas tran i0_hi avg i(vimd) from=15u to=16u
  let fs_rel = ifs_lo/15.5e-6
  print fs_rel
  let fs_rel = ifs_hi/124e-6
  print fs_rel
  let range_ratio = ifs_hi/ifs_lo
  print range_ratio
  let ifs_lo_ua = ifs_lo*1e6
  let ifs_hi_ua = ifs_hi*1e6
  let i0_lo_ua = i0_lo*1e6
  let i0_hi_ua = i0_hi*1e6
  * code 0 in its own range's LSB
  let i0_lo_lsb = i0_lo/(ifs_lo/31)
  let i0_hi_lsb = i0_hi/(ifs_hi/31)
  print ifs_lo_ua ifs_hi_ua i0_lo_ua i0_hi_ua i0_lo_lsb i0_hi_lsb
  * lines at full scale, final values
  let n = length(time)-1
  let vgl_lo = v(xa.gl)[n]
  let vcl_lo = v(xa.vcl)[n]
  let vcas_lo = v(xa.vcas)[n]
  let vout_lo = v(lda)[n]
  let vgh_hi = v(xc.gh)[n]
  let vch_hi = v(xc.vch)[n]
  let vcas_hi = v(xc.vcas)[n]
  let vout_hi = v(ldc)[n]
  print vgl_lo vcl_lo vcas_lo vout_lo
  print vgh_hi vch_hi vcas_hi vout_hi
end
quit
.endc
.end
