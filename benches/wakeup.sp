viobiasdac wakeup: power-down release to 1% of the final output current, full-scale code
.include ../spice/viobiasdac.sp
.param range_hi=0
.csparam rh={range_hi}
.csparam vsup={vdd}

vdd vddn 0 {vdd}
vld vddl 0 {vdd}
vhi hi 0 {vdd}
vrg rgs 0 {vdd*range_hi}
* PD falls at 2 us
vpd pds 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rpd pd pds 1k
rrg rg rgs 1k
rd4 d4 hi 1k
rd3 d3 hi 1k
rd2 d2 hi 1k
rd1 d1 hi 1k
rd0 d0 hi 1k
xdut vddn 0 io d4 d3 d2 d1 d0 rg pd viobiasdac
vim ld io 0
* load: 8 um a finger, 1 finger low, 8 high
xld ld ld vddl vddl sg13_lv_pmos w={8u+56u*range_hi} l=1u ng={1+7*range_hi}
cld ld 0 2p

.control
save i(vim) v(pd) v(xdut.vbp) v(xdut.vcl) v(xdut.vch) v(xdut.gl) v(xdut.gh)
* 30 us after the edge: over 10x the expected settling
tran 5n 32u 0 20n
let n = length(time)-1
let tend = time[n]
if tend < 31.99e-6
  echo "wakeup: the transient stopped at $&tend s; no figure"
else
  let iout = i(vim)
  let idx = vector(length(time))
  * PD pin's 50% point
  let pdn = (v(pd) lt 0.5*vsup) * (time gt 1.9e-6)
  let kp = vecmin(idx + (1 - pdn)*1e9)
  let ta = time[kp-1]
  let tb = time[kp]
  let va = v(pd)[kp-1]
  let vb = v(pd)[kp]
  let tpd = ta + (tb - ta)*(va - 0.5*vsup)/(va - vb)
  meas tran ifin avg i(vim) from=31.5u to=32u
  * last exit from +-1%
  let band = 0.01*ifin
  let dev = abs(iout - ifin)
  let out = dev gt band
  let ko = vecmax(out*idx)
  if ko >= n
    echo "wakeup: the output is outside 1% of final at the end of the run; no figure"
  else
    let t1 = time[ko]
    let t2 = time[ko+1]
    let e1 = dev[ko] - band
    let e2 = dev[ko+1] - band
    let tset = t1 + (t2 - t1)*e1/(e1 - e2)
    let t_settle_us = (tset - tpd)*1e6
    print t_settle_us
    let overshoot = vecmax(iout)/ifin
    print overshoot
    * last rise through 10% of final output, so that an edge glitch does not count
    let lows = (iout lt 0.1*ifin) * (time gt tpd)
    let ks = vecmax(lows*idx) + 1
    if vecmax(lows) < 1
      echo "wakeup: the output was never below 10% of final after the edge; no figure"
    else
      if ks > n
        echo "wakeup: the output is below 10% of final at the end of the run; no figure"
      else
        let ts = time[ks-1] + (time[ks] - time[ks-1])*(0.1*ifin - iout[ks-1])/(iout[ks] - iout[ks-1])
        let t_start_us = (ts - tpd)*1e6
        print t_start_us
      end
    end
    * VBP within 10% of its swing from VDD
    let vbp = v(xdut.vbp)
    meas tran vbfin avg v(xdut.vbp) from=31.5u to=32u
    let vbth = vbfin + 0.1*(vsup - vbfin)
    let dnr = (vbp le vbth) * (time gt tpd)
    let kr = vecmin(idx + (1 - dnr)*1e9)
    if kr > n
      echo "wakeup: VBP never came within 10% of its swing"
    else
      let tr = time[kr-1] + (time[kr] - time[kr-1])*(vbp[kr-1] - vbth)/(vbp[kr-1] - vbp[kr])
      let t_ref_us = (tr - tpd)*1e6
      print t_ref_us
    end
    * selected range's lines to 99%
    let vc = (1 - rh)*v(xdut.vcl) + rh*v(xdut.vch)
    let vg = (1 - rh)*v(xdut.gl) + rh*v(xdut.gh)
    meas tran vcfin avg vc from=31.5u to=32u
    meas tran vgfin avg vg from=31.5u to=32u
    let upc = (vc ge 0.99*vcfin) * (time gt tpd)
    let kc = vecmin(idx + (1 - upc)*1e9)
    let upg = (vg ge 0.99*vgfin) * (time gt tpd)
    let kg = vecmin(idx + (1 - upg)*1e9)
    if kc > n
      echo "wakeup: the cascode line never reached 99% of final"
    else
      let tc = time[kc-1] + (time[kc] - time[kc-1])*(0.99*vcfin - vc[kc-1])/(vc[kc] - vc[kc-1])
      let t_vc_us = (tc - tpd)*1e6
      print t_vc_us
    end
    if kg > n
      echo "wakeup: the gate line never reached 99% of final"
    else
      let tg = time[kg-1] + (time[kg] - time[kg-1])*(0.99*vgfin - vg[kg-1])/(vg[kg] - vg[kg-1])
      let t_gl_us = (tg - tpd)*1e6
      print t_gl_us
    end
    if kc <= n
      if kg <= n
        let vc_lead_us = t_gl_us - t_vc_us
        print vc_lead_us
      end
    end
    let ifin_ua = ifin*1e6
    let vc_final = vcfin
    let vg_final = vgfin
    let vbp_final = vbfin
    print ifin_ua vc_final vg_final vbp_final
  end
end
quit
.endc
.end
