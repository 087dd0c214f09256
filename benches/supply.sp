viobiasdac supply: supply-pin current apart from the delivered outputs, both channels at full scale in every range pair
.include ../spice/viobiasdac.sp

.include chan.sp

* supplies: one per copy, loads, input levels
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vdd4 vdd4 0 {vdd}
vdd5 vdd5 0 {vdd}
vdd6 vdd6 0 {vdd}
vld vddl 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vpd pds 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* copies 1-4: both at code 31, ranges A/B low/low, low/high, high/low, high/high
xa1 ioa1 d4a1 d3a1 d2a1 d1a1 d0a1 rga1 pda1 hi hi hi hi hi lo pds vddl chan rh=0
xb1 iob1 d4b1 d3b1 d2b1 d1b1 d0b1 rgb1 pdb1 hi hi hi hi hi lo pds vddl chan rh=0
xip1 vdd1 0 ioa1 d4a1 d3a1 d2a1 d1a1 d0a1 rga1 pda1 iob1 d4b1 d3b1 d2b1 d1b1 d0b1 rgb1 pdb1 viobiasdac
xa2 ioa2 d4a2 d3a2 d2a2 d1a2 d0a2 rga2 pda2 hi hi hi hi hi lo pds vddl chan rh=0
xb2 iob2 d4b2 d3b2 d2b2 d1b2 d0b2 rgb2 pdb2 hi hi hi hi hi hi pds vddl chan rh=1
xip2 vdd2 0 ioa2 d4a2 d3a2 d2a2 d1a2 d0a2 rga2 pda2 iob2 d4b2 d3b2 d2b2 d1b2 d0b2 rgb2 pdb2 viobiasdac
xa3 ioa3 d4a3 d3a3 d2a3 d1a3 d0a3 rga3 pda3 hi hi hi hi hi hi pds vddl chan rh=1
xb3 iob3 d4b3 d3b3 d2b3 d1b3 d0b3 rgb3 pdb3 hi hi hi hi hi lo pds vddl chan rh=0
xip3 vdd3 0 ioa3 d4a3 d3a3 d2a3 d1a3 d0a3 rga3 pda3 iob3 d4b3 d3b3 d2b3 d1b3 d0b3 rgb3 pdb3 viobiasdac
xa4 ioa4 d4a4 d3a4 d2a4 d1a4 d0a4 rga4 pda4 hi hi hi hi hi hi pds vddl chan rh=1
xb4 iob4 d4b4 d3b4 d2b4 d1b4 d0b4 rgb4 pdb4 hi hi hi hi hi hi pds vddl chan rh=1
xip4 vdd4 0 ioa4 d4a4 d3a4 d2a4 d1a4 d0a4 rga4 pda4 iob4 d4b4 d3b4 d2b4 d1b4 d0b4 rgb4 pdb4 viobiasdac
* copy 5: both at code 0, A low, B high
xa5 ioa5 d4a5 d3a5 d2a5 d1a5 d0a5 rga5 pda5 lo lo lo lo lo lo pds vddl chan rh=0
xb5 iob5 d4b5 d3b5 d2b5 d1b5 d0b5 rgb5 pdb5 lo lo lo lo lo hi pds vddl chan rh=1
xip5 vdd5 0 ioa5 d4a5 d3a5 d2a5 d1a5 d0a5 rga5 pda5 iob5 d4b5 d3b5 d2b5 d1b5 d0b5 rgb5 pdb5 viobiasdac
* copy 6: A at code 31 in the high range, B asleep
xa6 ioa6 d4a6 d3a6 d2a6 d1a6 d0a6 rga6 pda6 hi hi hi hi hi hi pds vddl chan rh=1
xb6 iob6 d4b6 d3b6 d2b6 d1b6 d0b6 rgb6 pdb6 hi hi hi hi hi lo hi vddl chan rh=0
xip6 vdd6 0 ioa6 d4a6 d3a6 d2a6 d1a6 d0a6 rga6 pda6 iob6 d4b6 d3b6 d2b6 d1b6 d0b6 rgb6 pdb6 viobiasdac

.control
save i(vdd1) i(vdd2) i(vdd3) i(vdd4) i(vdd5) i(vdd6) i(v.xa1.vim) i(v.xb4.vim)
tran 20n 8u 0 50n
let tend = time[length(time)-1]
if tend < 7.99e-6
  echo "supply: the transient stopped at $&tend s; no figure"
else
  * pin currents: -i(v)
  meas tran s1 avg i(vdd1) from=7u to=8u
  meas tran s2 avg i(vdd2) from=7u to=8u
  meas tran s3 avg i(vdd3) from=7u to=8u
  meas tran s4 avg i(vdd4) from=7u to=8u
  meas tran s5 avg i(vdd5) from=7u to=8u
  meas tran s6 avg i(vdd6) from=7u to=8u
  meas tran o1 avg i(v.xa1.vim) from=7u to=8u
  meas tran o4 avg i(v.xb4.vim) from=7u to=8u
  let idd_ll_ua = -s1*1e6
  let idd_lh_ua = -s2*1e6
  let idd_hl_ua = -s3*1e6
  let idd_hh_ua = -s4*1e6
  let idd_code0_ua = -s5*1e6
  let idd_ua = idd_ll_ua
  print idd_ua
  let idd_ua = idd_lh_ua
  print idd_ua
  let idd_ua = idd_hl_ua
  print idd_ua
  let idd_ua = idd_hh_ua
  print idd_ua
  let idd_ua = idd_code0_ua
  print idd_ua
  print idd_ll_ua idd_lh_ua idd_hl_ua idd_hh_ua idd_code0_ua
  * one channel asleep: not a row, for the datasheet
  let idd_one_asleep_ua = -s6*1e6
  let iout_lo31_ua = o1*1e6
  let iout_hi31_ua = o4*1e6
  print idd_one_asleep_ua iout_lo31_ua iout_hi31_ua
end
quit
.endc
.end
