viobiasdac wake_warm: B woken at full scale while A runs at full scale, to 1% of B's final output
.include ../spice/viobiasdac.sp
.csparam vsup={vdd}

.include chan.sp

vdd vddn 0 {vdd}
vld vddl 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
* A woken at 0.5 us; B asleep until 6 us
vpa pas 0 dc 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
vpb pbs 0 dc 0 pwl(0 {vdd} 6u {vdd} 6.001u 0)
* copy 1: A high, B low
xa1 ioa1 d4a1 d3a1 d2a1 d1a1 d0a1 rga1 pda1 hi hi hi hi hi hi pas vddl chan rh=1
xb1 iob1 d4b1 d3b1 d2b1 d1b1 d0b1 rgb1 pdb1 hi hi hi hi hi lo pbs vddl chan rh=0
xip1 vddn 0 ioa1 d4a1 d3a1 d2a1 d1a1 d0a1 rga1 pda1 iob1 d4b1 d3b1 d2b1 d1b1 d0b1 rgb1 pdb1 viobiasdac
* copy 2: A low, B high
xa2 ioa2 d4a2 d3a2 d2a2 d1a2 d0a2 rga2 pda2 hi hi hi hi hi lo pas vddl chan rh=0
xb2 iob2 d4b2 d3b2 d2b2 d1b2 d0b2 rgb2 pdb2 hi hi hi hi hi hi pbs vddl chan rh=1
xip2 vddn 0 ioa2 d4a2 d3a2 d2a2 d1a2 d0a2 rga2 pda2 iob2 d4b2 d3b2 d2b2 d1b2 d0b2 rgb2 pdb2 viobiasdac

.control
save i(v.xb1.vim) i(v.xb2.vim) i(v.xa1.vim) i(v.xa2.vim) v(pdb1) v(xb1.ld) v(xb2.ld)
tran 5n 12u 0 10n
let n = length(time)-1
let tend = time[n]
if tend < 11.99e-6
  echo "wake_warm: the transient stopped at $&tend s; no figure"
  quit
end
let idx = vector(length(time))
* PD_B's 50% point
let pdn = (v(pdb1) lt 0.5*vsup) * (time gt 5.9e-6)
let kp = vecmin(idx + (1 - pdn)*1e9)
let tpd = time[kp-1] + (time[kp] - time[kp-1])*(v(pdb1)[kp-1] - 0.5*vsup)/(v(pdb1)[kp-1] - v(pdb1)[kp])
* B low (copy 1), then B high (copy 2): last exit from 1% of final
let c = 0
while c < 2
  if c eq 0
    let ib = i(v.xb1.vim)
    let ia = i(v.xa1.vim)
    let ld = v(xb1.ld)
  else
    let ib = i(v.xb2.vim)
    let ia = i(v.xa2.vim)
    let ld = v(xb2.ld)
  end
  let c = c + 1
  meas tran ifin avg ib from=11.5u to=12u
  meas tran iafin avg ia from=11.5u to=12u
  meas tran ldfin avg ld from=11.5u to=12u
  let band = 0.01*ifin
  let dev = abs(ib - ifin)
  let out = (dev gt band) * (time gt tpd)
  let ko = vecmax(out*idx)
  if ko >= n
    echo "wake_warm: B is outside 1% of final at the end of the run; no figure"
  else
    let e1 = dev[ko] - band
    let e2 = dev[ko+1] - band
    let tset = time[ko] + (time[ko+1] - time[ko])*e1/(e1 - e2)
    let t_warm_us = (tset - tpd)*1e6
    print t_warm_us
    let b_overshoot = vecmax(ib*(time gt tpd))/ifin
    let a_dev_pct = 100*vecmax(abs(ia - iafin)*(time gt tpd))/iafin
    let ib_ua = ifin*1e6
    print b_overshoot a_dev_pct ib_ua
  end
  * B's load gate: largest deviation from its final value after PD_B's edge
  let after = time gt tpd
  let ld_dev_mv = 1e3*vecmax(abs(ld - ldfin)*after)
  * B's spike and its load's gate step, first 3.5 ns after the edge
  * The bit lines' gate charge drops GL or GH, and with it VCL or VCH, which pulls IOUT through
  * the core's wiring; at ff_hot the settle proper starts 4-5 ns after the edge.
  let spike = after * (time lt tpd + 3.5e-9)
  let ib_spike_ua = 1e6*vecmax(ib*spike)
  let ld0 = vecmax(ld*(time lt tpd)*(time gt tpd - 10e-9))
  let ld_spike_mv = 1e3*(ld0 - vecmin(ld*spike + ld0*(1 - spike)))
  print ld_dev_mv ib_spike_ua ld_spike_mv
end
quit
.endc
.end
