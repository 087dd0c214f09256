viobiasdac margins: saturation margins at full scale and the code-0 current's paths, schematic only
* Probes devices inside dac_core by their schematic names: run with --schematic.
.include ../spice/viobiasdac.sp

vdd vddn 0 {vdd}
vld vddl 0 {vdd}
vlo lo 0 0
* code: all bits 1, then 0 by alter
vcd cd 0 {vdd}
vpd pds 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* low range
rpda pda pds 1k
rrga rga lo 1k
rd4a d4a cd 1k
rd3a d3a cd 1k
rd2a d2a cd 1k
rd1a d1a cd 1k
rd0a d0a cd 1k
xa vddn 0 ioa d4a d3a d2a d1a d0a rga pda viobiasdac
vima lda ioa 0
xlda lda lda vddl vddl sg13_lv_pmos w=8u l=1u ng=1
clda lda 0 2p

* high range
vhi hi 0 {vdd}
rpdc pdc pds 1k
rrgc rgc hi 1k
rd4c d4c cd 1k
rd3c d3c cd 1k
rd2c d2c cd 1k
rd1c d1c cd 1k
rd0c d0c cd 1k
xc vddn 0 ioc d4c d3c d2c d1c d0c rgc pdc viobiasdac
vimc ldc ioc 0
xldc ldc ldc vddl vddl sg13_lv_pmos w=64u l=1u ng=8
cldc ldc 0 2p

.control
save i(vima) i(vimc) v(xa.gl) v(xa.xcore.xlm0) v(xc.gh) v(xc.xcore.xhm0)
+ v(xa.xcore.xl4_0) v(xa.xcore.xh4_0) v(xc.xcore.xl4_0) v(xc.xcore.xh4_0)
+ v(xa.vch) v(xa.gh4) v(xc.vcl) v(xc.gl4)
+ @n.xa.xcore.xlm0s.nsg13_lv_nmos[vds] @n.xa.xcore.xlm0s.nsg13_lv_nmos[vdss]
+ @n.xa.xcore.xlm0c.nsg13_lv_nmos[vds] @n.xa.xcore.xlm0c.nsg13_lv_nmos[vdss]
+ @n.xa.xcore.xl4_0s.nsg13_lv_nmos[vds] @n.xa.xcore.xl4_0s.nsg13_lv_nmos[vdss]
+ @n.xa.xcore.xl4_0c.nsg13_lv_nmos[vds] @n.xa.xcore.xl4_0c.nsg13_lv_nmos[vdss]
+ @n.xc.xcore.xhm0s.nsg13_lv_nmos[vds] @n.xc.xcore.xhm0s.nsg13_lv_nmos[vdss]
+ @n.xc.xcore.xhm0c.nsg13_lv_nmos[vds] @n.xc.xcore.xhm0c.nsg13_lv_nmos[vdss]
+ @n.xc.xcore.xh4_0s.nsg13_lv_nmos[vds] @n.xc.xcore.xh4_0s.nsg13_lv_nmos[vdss]
+ @n.xc.xcore.xh4_0c.nsg13_lv_nmos[vds] @n.xc.xcore.xh4_0c.nsg13_lv_nmos[vdss]
+ @n.xa.xcore.xl4_0c.nsg13_lv_nmos[ids] @n.xa.xcore.xh4_0c.nsg13_lv_nmos[ids]
+ @n.xc.xcore.xl4_0c.nsg13_lv_nmos[ids] @n.xc.xcore.xh4_0c.nsg13_lv_nmos[ids]

* ---- full scale ----
tran 20n 16u 0 50n
let n = length(time)-1
let tend = time[n]
if tend < 15.99e-6
  echo "margins: the transient at full scale stopped at $&tend s; no figure"
  quit
end
* master's V_X and its cascode's V_DS, each range
let vx_lo = v(xa.xcore.xlm0)[n]
let vgl_x_lo = v(xa.gl)[n] - vx_lo
let vx_hi = v(xc.xcore.xhm0)[n]
let vgh_x_hi = v(xc.gh)[n] - vx_hi
print vx_lo vgl_x_lo vx_hi vgh_x_hi
* V_DS - V_DSsat in mV: master and bit 4's first cell, source device and cascode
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

* ---- code 0 ----
alter vcd dc = 0
tran 20n 16u 0 50n
let n = length(time)-1
let tend = time[n]
if tend < 15.99e-6
  echo "margins: the transient at code 0 stopped at $&tend s; no figure"
  quit
end
meas tran i0_lo avg i(vima) from=15u to=16u
meas tran i0_hi avg i(vimc) from=15u to=16u
* one cell's cascode channel current, nA: unselected array (gates parked) and selected array's
* off cell (source gate parked, cascode biased); 31 of each in either range
let i0u_lo_na = @n.xa.xcore.xh4_0c.nsg13_lv_nmos[ids][n]*1e9
let i0s_lo_na = @n.xa.xcore.xl4_0c.nsg13_lv_nmos[ids][n]*1e9
let i0u_hi_na = @n.xc.xcore.xl4_0c.nsg13_lv_nmos[ids][n]*1e9
let i0s_hi_na = @n.xc.xcore.xh4_0c.nsg13_lv_nmos[ids][n]*1e9
let i0u31_lo_na = 31*i0u_lo_na
let i0s31_lo_na = 31*i0s_lo_na
let i0u31_hi_na = 31*i0u_hi_na
let i0s31_hi_na = 31*i0s_hi_na
let i0_lo_na = i0_lo*1e9
let i0_hi_na = i0_hi*1e9
let i0_rest_lo_na = i0_lo_na - i0u31_lo_na - i0s31_lo_na
let i0_rest_hi_na = i0_hi_na - i0u31_hi_na - i0s31_hi_na
* stack node of that unselected cell and X of that off cell, mV
let vxu_lo_mv = v(xa.xcore.xh4_0)[n]*1e3
let vxs_lo_mv = v(xa.xcore.xl4_0)[n]*1e3
let vxu_hi_mv = v(xc.xcore.xl4_0)[n]*1e3
let vxs_hi_mv = v(xc.xcore.xh4_0)[n]*1e3
* the unselected array's cascode and bit 4 gate lines, mV
let vpark_cas_lo_mv = v(xa.vch)[n]*1e3
let vpark_src_lo_mv = v(xa.gh4)[n]*1e3
let vpark_cas_hi_mv = v(xc.vcl)[n]*1e3
let vpark_src_hi_mv = v(xc.gl4)[n]*1e3
print vpark_cas_lo_mv vpark_src_lo_mv vpark_cas_hi_mv vpark_src_hi_mv
print i0_lo_na i0u_lo_na i0u31_lo_na i0s_lo_na i0s31_lo_na i0_rest_lo_na vxu_lo_mv vxs_lo_mv
print i0_hi_na i0u_hi_na i0u31_hi_na i0s_hi_na i0s31_hi_na i0_rest_hi_na vxu_hi_mv vxs_hi_mv
quit
.endc
.end
