viobiasdac supply: supply-pin current apart from the delivered output, codes 0 and 31, both ranges
.include ../spice/viobiasdac.sp

vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
vld vddl 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vpd pds 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* copy a: low range, code 0
rpda pda pds 1k
rrga rga lo 1k
rd4a d4a lo 1k
rd3a d3a lo 1k
rd2a d2a lo 1k
rd1a d1a lo 1k
rd0a d0a lo 1k
xa vdda 0 ioa d4a d3a d2a d1a d0a rga pda viobiasdac
vima lda ioa 0
xlda lda lda vddl vddl sg13_lv_pmos w=8u l=1u ng=1
clda lda 0 2p

* copy b: low range, code 31
rpdb pdb pds 1k
rrgb rgb lo 1k
rd4b d4b hi 1k
rd3b d3b hi 1k
rd2b d2b hi 1k
rd1b d1b hi 1k
rd0b d0b hi 1k
xb vddb 0 iob d4b d3b d2b d1b d0b rgb pdb viobiasdac
vimb ldb iob 0
xldb ldb ldb vddl vddl sg13_lv_pmos w=8u l=1u ng=1
cldb ldb 0 2p

* copy c: high range, code 0
rpdc pdc pds 1k
rrgc rgc hi 1k
rd4c d4c lo 1k
rd3c d3c lo 1k
rd2c d2c lo 1k
rd1c d1c lo 1k
rd0c d0c lo 1k
xc vddc 0 ioc d4c d3c d2c d1c d0c rgc pdc viobiasdac
vimc ldc ioc 0
xldc ldc ldc vddl vddl sg13_lv_pmos w=64u l=1u ng=8
cldc ldc 0 2p

* copy d: high range, code 31
rpdd pdd pds 1k
rrgd rgd hi 1k
rd4d d4d hi 1k
rd3d d3d hi 1k
rd2d d2d hi 1k
rd1d d1d hi 1k
rd0d d0d hi 1k
xd vddd 0 iod d4d d3d d2d d1d d0d rgd pdd viobiasdac
vimd ldd iod 0
xldd ldd ldd vddl vddl sg13_lv_pmos w=64u l=1u ng=8
cldd ldd 0 2p

.control
save i(vdda) i(vddb) i(vddc) i(vddd) i(vimb) i(vimd)
tran 20n 16u 0 50n
let tend = time[length(time)-1]
if tend < 15.99e-6
  echo "supply: the transient stopped at $&tend s; no figure"
else
  * pin currents: -i(v)
  meas tran sa avg i(vdda) from=15u to=16u
  meas tran sb avg i(vddb) from=15u to=16u
  meas tran sc avg i(vddc) from=15u to=16u
  meas tran sd avg i(vddd) from=15u to=16u
  meas tran ioutb avg i(vimb) from=15u to=16u
  meas tran ioutd avg i(vimd) from=15u to=16u
  let idd_lo0_ua = -sa*1e6
  let idd_lo31_ua = -sb*1e6
  let idd_hi0_ua = -sc*1e6
  let idd_hi31_ua = -sd*1e6
  let idd_ua = idd_lo0_ua
  print idd_ua
  let idd_ua = idd_lo31_ua
  print idd_ua
  let idd_ua = idd_hi0_ua
  print idd_ua
  let idd_ua = idd_hi31_ua
  print idd_ua
  let iout_lo31_ua = ioutb*1e6
  let iout_hi31_ua = ioutd*1e6
  print idd_lo0_ua idd_lo31_ua idd_hi0_ua idd_hi31_ua iout_lo31_ua iout_hi31_ua
end
quit
.endc
.end
