viobiasdac dc: full scale and code 0 of each channel in each range, steady state after a power-down release
.include ../spice/viobiasdac.sp

.include chan.sp

* supplies: IP, loads, input levels
vdd vddn 0 {vdd}
vld vddl 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
* power-down released at 1 us; every code 31, then 0 from 16 us
vpd pds 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vcd cds 0 dc 0 pwl(0 {vdd} 16u {vdd} 16.001u 0)

* copy 1: A low, B high
xa1 ioa1 d4a1 d3a1 d2a1 d1a1 d0a1 rga1 pda1 cds cds cds cds cds lo pds vddl chan rh=0
xb1 iob1 d4b1 d3b1 d2b1 d1b1 d0b1 rgb1 pdb1 cds cds cds cds cds hi pds vddl chan rh=1
xip1 vddn 0 ioa1 d4a1 d3a1 d2a1 d1a1 d0a1 rga1 pda1 iob1 d4b1 d3b1 d2b1 d1b1 d0b1 rgb1 pdb1 viobiasdac
* copy 2: A high, B low
xa2 ioa2 d4a2 d3a2 d2a2 d1a2 d0a2 rga2 pda2 cds cds cds cds cds hi pds vddl chan rh=1
xb2 iob2 d4b2 d3b2 d2b2 d1b2 d0b2 rgb2 pdb2 cds cds cds cds cds lo pds vddl chan rh=0
xip2 vddn 0 ioa2 d4a2 d3a2 d2a2 d1a2 d0a2 rga2 pda2 iob2 d4b2 d3b2 d2b2 d1b2 d0b2 rgb2 pdb2 viobiasdac

.control
save i(v.xa1.vim) i(v.xb1.vim) i(v.xa2.vim) i(v.xb2.vim)
+ v(xip1.xip.gl_a) v(xip1.xip.vcl_a) v(xip1.xip.gh_b) v(xip1.xip.vch_b) v(xip1.vbp)
tran 20n 24u 0 50n
let tend = time[length(time)-1]
if tend < 23.99e-6
  echo "dc: the transient stopped at $&tend s; no figure"
else
  meas tran fs_lo_a avg i(v.xa1.vim) from=15u to=16u
  meas tran fs_hi_b avg i(v.xb1.vim) from=15u to=16u
  meas tran fs_hi_a avg i(v.xa2.vim) from=15u to=16u
  meas tran fs_lo_b avg i(v.xb2.vim) from=15u to=16u
  meas tran z_lo_a avg i(v.xa1.vim) from=23u to=24u
  meas tran z_hi_b avg i(v.xb1.vim) from=23u to=24u
  meas tran z_hi_a avg i(v.xa2.vim) from=23u to=24u
  meas tran z_lo_b avg i(v.xb2.vim) from=23u to=24u
  let fs_rel = fs_lo_a/15.5e-6
  print fs_rel
  let fs_rel = fs_hi_a/124e-6
  print fs_rel
  let fs_rel = fs_lo_b/15.5e-6
  print fs_rel
  let fs_rel = fs_hi_b/124e-6
  print fs_rel
  let range_ratio = fs_hi_a/fs_lo_a
  print range_ratio
  let range_ratio = fs_hi_b/fs_lo_b
  print range_ratio
  let ifs_lo_a_ua = fs_lo_a*1e6
  let ifs_hi_a_ua = fs_hi_a*1e6
  let ifs_lo_b_ua = fs_lo_b*1e6
  let ifs_hi_b_ua = fs_hi_b*1e6
  print ifs_lo_a_ua ifs_hi_a_ua ifs_lo_b_ua ifs_hi_b_ua
  * code 0 in its own range's LSB
  let i0_lo_a_ua = z_lo_a*1e6
  let i0_hi_a_ua = z_hi_a*1e6
  let i0_lo_b_ua = z_lo_b*1e6
  let i0_hi_b_ua = z_hi_b*1e6
  let i0_lo_a_lsb = z_lo_a/(fs_lo_a/31)
  let i0_hi_a_lsb = z_hi_a/(fs_hi_a/31)
  let i0_lo_b_lsb = z_lo_b/(fs_lo_b/31)
  let i0_hi_b_lsb = z_hi_b/(fs_hi_b/31)
  print i0_lo_a_ua i0_hi_a_ua i0_lo_b_ua i0_hi_b_ua i0_lo_a_lsb i0_hi_a_lsb i0_lo_b_lsb i0_hi_b_lsb
  meas tran vgl_lo avg v(xip1.xip.gl_a) from=15u to=16u
  meas tran vcl_lo avg v(xip1.xip.vcl_a) from=15u to=16u
  meas tran vgh_hi avg v(xip1.xip.gh_b) from=15u to=16u
  meas tran vch_hi avg v(xip1.xip.vch_b) from=15u to=16u
  meas tran vbp_fs avg v(xip1.vbp) from=15u to=16u
end
quit
.endc
.end
