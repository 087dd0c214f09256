viobiasdac compliance: each channel's full-scale output at 0.35 V against 0.7 V, high range
* RANGE is 1 on both channels whatever range_hi is.
.include ../spice/viobiasdac.sp

vdd vddn 0 {vdd}
vhi hi 0 {vdd}
vpd pds 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
* channel A
rpda pda pds 1k
rrga rga hi 1k
rd4a d4a hi 1k
rd3a d3a hi 1k
rd2a d2a hi 1k
rd1a d1a hi 1k
rd0a d0a hi 1k
* channel B
rpdb pdb pds 1k
rrgb rgb hi 1k
rd4b d4b hi 1k
rd3b d3b hi 1k
rd2b d2b hi 1k
rd1b d1b hi 1k
rd0b d0b hi 1k
xdut vddn 0 ioa d4a d3a d2a d1a d0a rga pda iob d4b d3b d2b d1b d0b rgb pdb viobiasdac
* both outputs forced, 0.7 V then 0.35 V
vfo fo 0 pwl(0 0.7 8u 0.7 8.001u 0.35)
vima fo ioa 0
vimb fo iob 0

.control
save i(vima) i(vimb)
tran 20n 14u 0 50n
let tend = time[length(time)-1]
if tend < 13.99e-6
  echo "compliance: the transient stopped at $&tend s; no figure"
else
  meas tran i07_a avg i(vima) from=7u to=8u
  meas tran i035_a avg i(vima) from=13u to=14u
  meas tran i07_b avg i(vimb) from=7u to=8u
  meas tran i035_b avg i(vimb) from=13u to=14u
  let err_pct = 100*abs(i035_a - i07_a)/i07_a
  print err_pct
  let err_pct = 100*abs(i035_b - i07_b)/i07_b
  print err_pct
  let i07_a_ua = i07_a*1e6
  let i035_a_ua = i035_a*1e6
  let i07_b_ua = i07_b*1e6
  let i035_b_ua = i035_b*1e6
  print i07_a_ua i035_a_ua i07_b_ua i035_b_ua
end
quit
.endc
.end
