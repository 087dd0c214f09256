viobiasdac pd: power-down current into the supply pin with both channels asleep, outputs held at 0.7 V, and where every gate line rests
.include ../spice/viobiasdac.sp

* one channel's pins through 1 kOhm from the bench's nodes; its output held by vfo through a meter
.subckt chanpd io d4 d3 d2 d1 d0 rg pd cds rgs pds vfo
rd4 d4 cds 1k
rd3 d3 cds 1k
rd2 d2 cds 1k
rd1 d1 cds 1k
rd0 d0 cds 1k
rrg rg rgs 1k
rpd pd pds 1k
vim vfo io 0
.ends chanpd

vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vfo fo 0 0.7
* copy 1: code 0, A low, B high; copy 2: code 31, A high, B low
xa1 ioa1 d4a1 d3a1 d2a1 d1a1 d0a1 rga1 pda1 lo lo hi fo chanpd
xb1 iob1 d4b1 d3b1 d2b1 d1b1 d0b1 rgb1 pdb1 lo hi hi fo chanpd
xip1 vdd1 0 ioa1 d4a1 d3a1 d2a1 d1a1 d0a1 rga1 pda1 iob1 d4b1 d3b1 d2b1 d1b1 d0b1 rgb1 pdb1 viobiasdac
xa2 ioa2 d4a2 d3a2 d2a2 d1a2 d0a2 rga2 pda2 hi hi hi fo chanpd
xb2 iob2 d4b2 d3b2 d2b2 d1b2 d0b2 rgb2 pdb2 hi lo hi fo chanpd
xip2 vdd2 0 ioa2 d4a2 d3a2 d2a2 d1a2 d0a2 rga2 pda2 iob2 d4b2 d3b2 d2b2 d1b2 d0b2 rgb2 pdb2 viobiasdac

.control
* gate lines at rest
* The operating point is the state after a long sleep; gates_parked.py reads every node of it.
op
print all > gates_op.txt
save i(vdd1) i(vdd2) i(v.xa1.vim) i(v.xb1.vim) i(v.xa2.vim) i(v.xb2.vim)
+ @n.xip2.xip.xref.xmn2.nsg13_lv_nmos[ids] @n.xip2.xip.xref.xmsw.nsg13_lv_nmos[ids]
+ @n.xip2.xip.xref.xmn1.nsg13_lv_nmos[ids] @n.xip2.xip.xref.xmp1.nsg13_lv_pmos[ids]
+ @n.xip2.xip.xref.xmp2.nsg13_lv_pmos[ids] @n.xip2.xip.xsu.xminj.nsg13_lv_nmos[ids]
+ @n.xip2.xip.xsu.xmw1.nsg13_lv_pmos[ids] @n.xip2.xip.xsu.xmsv.nsg13_lv_pmos[ids]
+ @n.xip2.xip.xbias.xmpa.nsg13_lv_pmos[ids] @n.xip2.xip.xbias.xmpb.nsg13_lv_pmos[ids]
+ @n.xip2.xip.xbias.xmda.nsg13_lv_pmos[ids]
* both PD = 1 throughout; means over the last 0.5 us
tran 10n 2u 0 50n
let tend = time[length(time)-1]
if tend < 1.99e-6
  echo "pd: the transient stopped at $&tend s; no figure"
else
  * pin currents: -i(v)
  meas tran s1 avg i(vdd1) from=1.5u to=2u
  meas tran s2 avg i(vdd2) from=1.5u to=2u
  let ipd_code0_na = -s1*1e9
  let ipd_code31_na = -s2*1e9
  let ipd_na = ipd_code0_na
  print ipd_na
  let ipd_na = ipd_code31_na
  print ipd_na
  print ipd_code0_na ipd_code31_na
  * leakage into each IOUT at 0.7 V
  meas tran ma1 avg i(v.xa1.vim) from=1.5u to=2u
  meas tran mb1 avg i(v.xb1.vim) from=1.5u to=2u
  meas tran ma2 avg i(v.xa2.vim) from=1.5u to=2u
  meas tran mb2 avg i(v.xb2.vim) from=1.5u to=2u
  let iout_pd_a_lo0_na = ma1*1e9
  let iout_pd_b_hi0_na = mb1*1e9
  let iout_pd_a_hi31_na = ma2*1e9
  let iout_pd_b_lo31_na = mb2*1e9
  print iout_pd_a_lo0_na iout_pd_b_hi0_na iout_pd_a_hi31_na iout_pd_b_lo31_na
  * contributors in copy 2
  * pdpark's park devices are not among them: extraction renumbers a drawn block's devices.
  let n = length(time)-1
  let c_mn2_na = abs(@n.xip2.xip.xref.xmn2.nsg13_lv_nmos[ids][n])*1e9
  let c_msw_na = abs(@n.xip2.xip.xref.xmsw.nsg13_lv_nmos[ids][n])*1e9
  let c_mn1_na = abs(@n.xip2.xip.xref.xmn1.nsg13_lv_nmos[ids][n])*1e9
  let c_mp1_na = abs(@n.xip2.xip.xref.xmp1.nsg13_lv_pmos[ids][n])*1e9
  let c_mp2_na = abs(@n.xip2.xip.xref.xmp2.nsg13_lv_pmos[ids][n])*1e9
  let c_minj_na = abs(@n.xip2.xip.xsu.xminj.nsg13_lv_nmos[ids][n])*1e9
  let c_mw_na = abs(@n.xip2.xip.xsu.xmw1.nsg13_lv_pmos[ids][n])*1e9
  let c_msv_na = abs(@n.xip2.xip.xsu.xmsv.nsg13_lv_pmos[ids][n])*1e9
  let c_mpa_na = abs(@n.xip2.xip.xbias.xmpa.nsg13_lv_pmos[ids][n])*1e9
  let c_mpb_na = abs(@n.xip2.xip.xbias.xmpb.nsg13_lv_pmos[ids][n])*1e9
  let c_mda_na = abs(@n.xip2.xip.xbias.xmda.nsg13_lv_pmos[ids][n])*1e9
  print c_mn2_na c_msw_na c_mn1_na c_mp1_na c_mp2_na c_minj_na c_mw_na c_msv_na c_mpa_na c_mpb_na c_mda_na
end
quit
.endc
.end
