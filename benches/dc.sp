viobiasdac dc: full scale and code 0 in each range, steady state after a power-down release
* Four copies of the IP in one transient, each with static pins: low range at codes 31 and 0,
* high range at codes 31 and 0. Each output is loaded by its range's diode-connected PMOS
* (L = 1 um; W = 8 um low, 64 um in 8 fingers high) plus 2 pF, fed from its own source at {vdd};
* a 0 V source between the IP's IOUT pin and the load node measures the sunk current.
* PD falls at 1 us; the figures are means over the last microsecond of a 16 us run.
* Prints fs_rel (once per range), range_ratio, code-0 currents and op-point margins.
.include ../spice/viobiasdac.sp
.param range_hi=0

* supplies: the IPs' pin, the loads' own, and the high level of the static inputs
vdd vddn 0 {vdd}
vld vddl 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
* power-down: high while the supply settles, released at 1 us with a 1 ns edge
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
+ v(xa.gl) v(xa.vcl) v(xa.vcas) v(xa.xcore.xlm0)
+ v(xc.gh) v(xc.vch) v(xc.vcas) v(xc.xcore.xhm0)
+ @n.xa.xcore.xlm0s.nsg13_lv_nmos[vds] @n.xa.xcore.xlm0s.nsg13_lv_nmos[vdss]
+ @n.xa.xcore.xlm0c.nsg13_lv_nmos[vds] @n.xa.xcore.xlm0c.nsg13_lv_nmos[vdss]
+ @n.xa.xcore.xl4_0s.nsg13_lv_nmos[vds] @n.xa.xcore.xl4_0s.nsg13_lv_nmos[vdss]
+ @n.xa.xcore.xl4_0c.nsg13_lv_nmos[vds] @n.xa.xcore.xl4_0c.nsg13_lv_nmos[vdss]
+ @n.xc.xcore.xhm0s.nsg13_lv_nmos[vds] @n.xc.xcore.xhm0s.nsg13_lv_nmos[vdss]
+ @n.xc.xcore.xhm0c.nsg13_lv_nmos[vds] @n.xc.xcore.xhm0c.nsg13_lv_nmos[vdss]
+ @n.xc.xcore.xh4_0s.nsg13_lv_nmos[vds] @n.xc.xcore.xh4_0s.nsg13_lv_nmos[vdss]
+ @n.xc.xcore.xh4_0c.nsg13_lv_nmos[vds] @n.xc.xcore.xh4_0c.nsg13_lv_nmos[vdss]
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
  * code-0 current in LSB of its own range (budget 0.2 LSB, DR-4)
  let i0_lo_lsb = i0_lo/(ifs_lo/31)
  let i0_hi_lsb = i0_hi/(ifs_hi/31)
  print ifs_lo_ua ifs_hi_ua i0_lo_ua i0_hi_ua i0_lo_lsb i0_hi_lsb
  * op-point margins at full scale (DR-6), final values: gate and cascode lines, the master's
  * source-device drain X, the master cascode's V_DS (line - X), and the output node
  let n = length(time)-1
  let vgl_lo = v(xa.gl)[n]
  let vcl_lo = v(xa.vcl)[n]
  let vcas_lo = v(xa.vcas)[n]
  let vx_lo = v(xa.xcore.xlm0)[n]
  let vcasc_lo = vgl_lo - vx_lo
  let vout_lo = v(lda)[n]
  let vgh_hi = v(xc.gh)[n]
  let vch_hi = v(xc.vch)[n]
  let vcas_hi = v(xc.vcas)[n]
  let vx_hi = v(xc.xcore.xhm0)[n]
  let vcasc_hi = vgh_hi - vx_hi
  let vout_hi = v(ldc)[n]
  print vgl_lo vcl_lo vcas_lo vx_lo vcasc_lo vout_lo
  print vgh_hi vch_hi vcas_hi vx_hi vcasc_hi vout_hi
  * saturation margins V_DS - V_DSsat in mV (the kit model's vdss), at full scale: the master's
  * source device and cascode, and bit 4's first cell's source device and cascode, each range
  let msat_src_master_lo_mv = (@n.xa.xcore.xlm0s.nsg13_lv_nmos[vds][n] - @n.xa.xcore.xlm0s.nsg13_lv_nmos[vdss][n])*1e3
  let msat_cas_master_lo_mv = (@n.xa.xcore.xlm0c.nsg13_lv_nmos[vds][n] - @n.xa.xcore.xlm0c.nsg13_lv_nmos[vdss][n])*1e3
  let msat_src_cell_lo_mv = (@n.xa.xcore.xl4_0s.nsg13_lv_nmos[vds][n] - @n.xa.xcore.xl4_0s.nsg13_lv_nmos[vdss][n])*1e3
  let msat_cas_cell_lo_mv = (@n.xa.xcore.xl4_0c.nsg13_lv_nmos[vds][n] - @n.xa.xcore.xl4_0c.nsg13_lv_nmos[vdss][n])*1e3
  let msat_src_master_hi_mv = (@n.xc.xcore.xhm0s.nsg13_lv_nmos[vds][n] - @n.xc.xcore.xhm0s.nsg13_lv_nmos[vdss][n])*1e3
  let msat_cas_master_hi_mv = (@n.xc.xcore.xhm0c.nsg13_lv_nmos[vds][n] - @n.xc.xcore.xhm0c.nsg13_lv_nmos[vdss][n])*1e3
  let msat_src_cell_hi_mv = (@n.xc.xcore.xh4_0s.nsg13_lv_nmos[vds][n] - @n.xc.xcore.xh4_0s.nsg13_lv_nmos[vdss][n])*1e3
  let msat_cas_cell_hi_mv = (@n.xc.xcore.xh4_0c.nsg13_lv_nmos[vds][n] - @n.xc.xcore.xh4_0c.nsg13_lv_nmos[vdss][n])*1e3
  print msat_src_master_lo_mv msat_cas_master_lo_mv msat_src_cell_lo_mv msat_cas_cell_lo_mv
  print msat_src_master_hi_mv msat_cas_master_hi_mv msat_src_cell_hi_mv msat_cas_cell_hi_mv
end
quit
.endc
.end
