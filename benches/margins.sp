viobiasdac margins: stack nodes and saturation margins at full scale, and the code-0 current's paths, schematic only
* Probes devices inside dac_core by their schematic names: run with --schematic.
.include ../spice/viobiasdac.sp

.include chan.sp

vdd vddn 0 {vdd}
vld vddl 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
* code: all bits 1, then 0 by alter
vcd cds 0 {vdd}
vpd pds 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* A low, B high; a meter in each leg
xa ioa d4a d3a d2a d1a d0a rga pda cds cds cds cds cds lo pds vddl chan rh=0
xb iob d4b d3b d2b d1b d0b rgb pdb cds cds cds cds cds hi pds vddl chan rh=1
xip vddn 0 ioa d4a d3a d2a d1a d0a rga pda iob d4b d3b d2b d1b d0b rgb pdb
+ vbp vbp vbp vbn lega ima legb imb viobiasdac_taps
vmta lega ima 0
vmtb legb imb 0

.control
save i(v.xa.vim) i(v.xb.vim) i(vmta) i(vmtb) v(xip.gl_a) v(xip.vcl_a) v(xip.gh_b) v(xip.vch_b)
+ v(xip.xcra.xlm0) v(xip.xcra.xl4_0) v(xip.xcrb.xhm0) v(xip.xcrb.xh4_0)
+ v(xip.vch_a) v(xip.gh4_a) v(xip.vcl_b) v(xip.gl4_b) v(xip.xcra.xh4_0) v(xip.xcrb.xl4_0)
+ @n.xip.xcra.xlm0s.nsg13_lv_nmos[vds] @n.xip.xcra.xlm0s.nsg13_lv_nmos[vdss]
+ @n.xip.xcra.xlm0c.nsg13_lv_nmos[vds] @n.xip.xcra.xlm0c.nsg13_lv_nmos[vdss]
+ @n.xip.xcra.xl4_0s.nsg13_lv_nmos[vds] @n.xip.xcra.xl4_0s.nsg13_lv_nmos[vdss]
+ @n.xip.xcra.xl4_0c.nsg13_lv_nmos[vds] @n.xip.xcra.xl4_0c.nsg13_lv_nmos[vdss]
+ @n.xip.xcrb.xhm0s.nsg13_lv_nmos[vds] @n.xip.xcrb.xhm0s.nsg13_lv_nmos[vdss]
+ @n.xip.xcrb.xhm0c.nsg13_lv_nmos[vds] @n.xip.xcrb.xhm0c.nsg13_lv_nmos[vdss]
+ @n.xip.xcrb.xh4_0s.nsg13_lv_nmos[vds] @n.xip.xcrb.xh4_0s.nsg13_lv_nmos[vdss]
+ @n.xip.xcrb.xh4_0c.nsg13_lv_nmos[vds] @n.xip.xcrb.xh4_0c.nsg13_lv_nmos[vdss]
+ @n.xip.xcra.xl4_0c.nsg13_lv_nmos[ids] @n.xip.xcra.xh4_0c.nsg13_lv_nmos[ids]
+ @n.xip.xcrb.xl4_0c.nsg13_lv_nmos[ids] @n.xip.xcrb.xh4_0c.nsg13_lv_nmos[ids]

* ---- full scale ----
tran 20n 8u 0 50n
let n = length(time)-1
let tend = time[n]
if tend < 7.99e-6
  echo "margins: the transient at full scale stopped at $&tend s; no figure"
  quit
end
* stack nodes, V: master and bit 4's first cell; master minus bit 4 in mV
let vx_master_lo = v(xip.xcra.xlm0)[n]
let vx_cell_lo = v(xip.xcra.xl4_0)[n]
let vx_master_hi = v(xip.xcrb.xhm0)[n]
let vx_cell_hi = v(xip.xcrb.xh4_0)[n]
let dvx_lo_mv = (vx_master_lo - vx_cell_lo)*1e3
let dvx_hi_mv = (vx_master_hi - vx_cell_hi)*1e3
* the master cascode's gate over its drain (IM R_C) and its drain over its source
let vrc_lo = v(xip.vcl_a)[n] - v(xip.gl_a)[n]
let vrc_hi = v(xip.vch_b)[n] - v(xip.gh_b)[n]
let vgl_x_lo = v(xip.gl_a)[n] - vx_master_lo
let vgh_x_hi = v(xip.gh_b)[n] - vx_master_hi
let im_lo_ua = i(vmta)[n]*1e6
let im_hi_ua = i(vmtb)[n]*1e6
print dvx_lo_mv dvx_hi_mv vx_master_lo vx_cell_lo vx_master_hi vx_cell_hi
print vrc_lo vrc_hi vgl_x_lo vgh_x_hi im_lo_ua im_hi_ua
* V_DS - V_DSsat in mV: master and bit 4's first cell, source device and cascode
let msat_src_master_lo_mv = (@n.xip.xcra.xlm0s.nsg13_lv_nmos[vds][n] - @n.xip.xcra.xlm0s.nsg13_lv_nmos[vdss][n])*1e3
let msat_cas_master_lo_mv = (@n.xip.xcra.xlm0c.nsg13_lv_nmos[vds][n] - @n.xip.xcra.xlm0c.nsg13_lv_nmos[vdss][n])*1e3
let msat_src_cell_lo_mv = (@n.xip.xcra.xl4_0s.nsg13_lv_nmos[vds][n] - @n.xip.xcra.xl4_0s.nsg13_lv_nmos[vdss][n])*1e3
let msat_cas_cell_lo_mv = (@n.xip.xcra.xl4_0c.nsg13_lv_nmos[vds][n] - @n.xip.xcra.xl4_0c.nsg13_lv_nmos[vdss][n])*1e3
let msat_src_master_hi_mv = (@n.xip.xcrb.xhm0s.nsg13_lv_nmos[vds][n] - @n.xip.xcrb.xhm0s.nsg13_lv_nmos[vdss][n])*1e3
let msat_cas_master_hi_mv = (@n.xip.xcrb.xhm0c.nsg13_lv_nmos[vds][n] - @n.xip.xcrb.xhm0c.nsg13_lv_nmos[vdss][n])*1e3
let msat_src_cell_hi_mv = (@n.xip.xcrb.xh4_0s.nsg13_lv_nmos[vds][n] - @n.xip.xcrb.xh4_0s.nsg13_lv_nmos[vdss][n])*1e3
let msat_cas_cell_hi_mv = (@n.xip.xcrb.xh4_0c.nsg13_lv_nmos[vds][n] - @n.xip.xcrb.xh4_0c.nsg13_lv_nmos[vdss][n])*1e3
print msat_src_master_lo_mv msat_cas_master_lo_mv msat_src_cell_lo_mv msat_cas_cell_lo_mv
print msat_src_master_hi_mv msat_cas_master_hi_mv msat_src_cell_hi_mv msat_cas_cell_hi_mv
let ifs_lo_ua = i(v.xa.vim)[n]*1e6
let ifs_hi_ua = i(v.xb.vim)[n]*1e6
let gain_rel_lo = i(v.xa.vim)[n]/i(vmta)[n]/(31/16)
let gain_rel_hi = i(v.xb.vim)[n]/i(vmtb)[n]/(31/2)
print ifs_lo_ua ifs_hi_ua gain_rel_lo gain_rel_hi

* ---- code 0 ----
alter vcd dc = 0
tran 20n 8u 0 50n
let n = length(time)-1
let tend = time[n]
if tend < 7.99e-6
  echo "margins: the transient at code 0 stopped at $&tend s; no figure"
  quit
end
meas tran i0_lo avg i(v.xa.vim) from=7.5u to=8u
meas tran i0_hi avg i(v.xb.vim) from=7.5u to=8u
* one cell's cascode channel current, nA: unselected array (gates parked) and selected array's
* off cell (source gate parked, cascode biased); 31 of each in either range
let i0u_lo_na = @n.xip.xcra.xh4_0c.nsg13_lv_nmos[ids][n]*1e9
let i0s_lo_na = @n.xip.xcra.xl4_0c.nsg13_lv_nmos[ids][n]*1e9
let i0u_hi_na = @n.xip.xcrb.xl4_0c.nsg13_lv_nmos[ids][n]*1e9
let i0s_hi_na = @n.xip.xcrb.xh4_0c.nsg13_lv_nmos[ids][n]*1e9
let i0u31_lo_na = 31*i0u_lo_na
let i0s31_lo_na = 31*i0s_lo_na
let i0u31_hi_na = 31*i0u_hi_na
let i0s31_hi_na = 31*i0s_hi_na
let i0_lo_na = i0_lo*1e9
let i0_hi_na = i0_hi*1e9
let i0_rest_lo_na = i0_lo_na - i0u31_lo_na - i0s31_lo_na
let i0_rest_hi_na = i0_hi_na - i0u31_hi_na - i0s31_hi_na
* stack node of that unselected cell and X of that off cell, mV
let vxu_lo_mv = v(xip.xcra.xh4_0)[n]*1e3
let vxs_lo_mv = v(xip.xcra.xl4_0)[n]*1e3
let vxu_hi_mv = v(xip.xcrb.xl4_0)[n]*1e3
let vxs_hi_mv = v(xip.xcrb.xh4_0)[n]*1e3
* the unselected array's cascode and bit 4 gate lines, mV
let vpark_cas_lo_mv = v(xip.vch_a)[n]*1e3
let vpark_src_lo_mv = v(xip.gh4_a)[n]*1e3
let vpark_cas_hi_mv = v(xip.vcl_b)[n]*1e3
let vpark_src_hi_mv = v(xip.gl4_b)[n]*1e3
print vpark_cas_lo_mv vpark_src_lo_mv vpark_cas_hi_mv vpark_src_hi_mv
print i0_lo_na i0u_lo_na i0u31_lo_na i0s_lo_na i0s31_lo_na i0_rest_lo_na vxu_lo_mv vxs_lo_mv
print i0_hi_na i0u_hi_na i0u31_hi_na i0s_hi_na i0s31_hi_na i0_rest_hi_na vxu_hi_mv vxs_hi_mv
quit
.endc
.end
