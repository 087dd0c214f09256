viobiasdac compliance: full-scale output at 0.35 V against 0.7 V, high range
* RANGE is 1 whatever range_hi is.
.include ../spice/viobiasdac.sp

vdd vddn 0 {vdd}
vhi hi 0 {vdd}
vpd pds 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pd pds 1k
rrg rg hi 1k
rd4 d4 hi 1k
rd3 d3 hi 1k
rd2 d2 hi 1k
rd1 d1 hi 1k
rd0 d0 hi 1k
xdut vddn 0 io d4 d3 d2 d1 d0 rg pd viobiasdac
* IOUT forced, 0.7 V then 0.35 V
vfo fo 0 pwl(0 0.7 14u 0.7 14.001u 0.35)
vim fo io 0

.control
save i(vim) v(io)
tran 20n 20u 0 50n
let tend = time[length(time)-1]
if tend < 19.99e-6
  echo "compliance: the transient stopped at $&tend s; no figure"
else
  meas tran i07 avg i(vim) from=13u to=14u
  meas tran i035 avg i(vim) from=19u to=20u
  let err_pct = 100*abs(i035 - i07)/i07
  print err_pct
  let i07_ua = i07*1e6
  let i035_ua = i035*1e6
  print i07_ua i035_ua
end
quit
.endc
.end
