viobiasdac wakeup: both channels woken together after a run and a sleep, to 1% of each final output, full-scale code
.include ../spice/viobiasdac.sp
.param range_hi=0
.csparam rh={range_hi}
.csparam vsup={vdd}

.include chan.sp

vdd vddn 0 {vdd}
vld vddl 0 {vdd}
vhi hi 0 {vdd}
vrga rgas 0 {vdd*range_hi}
vrgb rgbs 0 {vdd*(1-range_hi)}
* run from 0.5 us, both asleep from 4 us, both released at 8 us
vpd pds 0 dc 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 4u 0 4.001u {vdd} 8u {vdd} 8.001u 0)
* every code 31; A in {range_hi}, B in the other range
xa ioa d4a d3a d2a d1a d0a rga pda hi hi hi hi hi rgas pds vddl chan rh={range_hi}
xb iob d4b d3b d2b d1b d0b rgb pdb hi hi hi hi hi rgbs pds vddl chan rh={1-range_hi}
xdut vddn 0 ioa d4a d3a d2a d1a d0a rga pda iob d4b d3b d2b d1b d0b rgb pdb viobiasdac

.control
save i(v.xa.vim) i(v.xb.vim) v(pda) v(xdut.vbp) v(xdut.im_a) v(xdut.im_b)
+ v(xdut.xip.vcl_a) v(xdut.xip.vch_a) v(xdut.xip.gl_a) v(xdut.xip.gh_a)
+ v(xdut.xip.vcl_b) v(xdut.xip.vch_b) v(xdut.xip.gl_b) v(xdut.xip.gh_b)
* 30 us after the release: over 10x the expected settling
* A 10 ns step limit: at 20 ns the first start from the sleeping operating point stopped on
* 'timestep too small' at the injector's firing (schematic core, ss_cold, -40 C).
tran 5n 38u 0 10n
let n = length(time)-1
let tend = time[n]
if tend < 37.99e-6
  echo "wakeup: the transient stopped at $&tend s; no figure"
  quit
end
let idx = vector(length(time))
* PD pin's 50% point
let pdn = (v(pda) lt 0.5*vsup) * (time gt 7.9e-6)
let kp = vecmin(idx + (1 - pdn)*1e9)
let ta = time[kp-1]
let tb = time[kp]
let va = v(pda)[kp-1]
let vb = v(pda)[kp]
let tpd = ta + (tb - ta)*(va - 0.5*vsup)/(va - vb)
* legs' drains through the sleep, over VDD
meas tran ima_pk max v(xdut.im_a) from=4u to=8u
meas tran imb_pk max v(xdut.im_b) from=4u to=8u
let im_sleep_rel = ima_pk/vsup
print im_sleep_rel
let im_sleep_rel = imb_pk/vsup
print im_sleep_rel
* VBP within 10% of its swing from VDD
let vbp = v(xdut.vbp)
meas tran vbfin avg v(xdut.vbp) from=37.5u to=38u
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
let vbp_final = vbfin
print vbp_final
* each channel in turn: A in {range_hi}, B in the other
let ch = 0
while ch < 2
  if ch eq 0
    let iout = i(v.xa.vim)
    let range_hi_ch = rh
    let vc = (1 - rh)*v(xdut.xip.vcl_a) + rh*v(xdut.xip.vch_a)
    let vg = (1 - rh)*v(xdut.xip.gl_a) + rh*v(xdut.xip.gh_a)
  else
    let iout = i(v.xb.vim)
    let range_hi_ch = 1 - rh
    let vc = rh*v(xdut.xip.vcl_b) + (1 - rh)*v(xdut.xip.vch_b)
    let vg = rh*v(xdut.xip.gl_b) + (1 - rh)*v(xdut.xip.gh_b)
  end
  let ch = ch + 1
  meas tran ifin avg iout from=37.5u to=38u
  meas tran irun avg iout from=3.5u to=4u
  * last exit from +-1%
  let band = 0.01*ifin
  let dev = abs(iout - ifin)
  let out = (dev gt band) * (time gt tpd)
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
    let overshoot = vecmax(iout*(time gt tpd))/ifin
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
    * selected range's lines to 99%
    meas tran vcfin avg vc from=37.5u to=38u
    meas tran vgfin avg vg from=37.5u to=38u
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
    let run_over_final = irun/ifin
    let vc_final = vcfin
    let vg_final = vgfin
    print range_hi_ch ifin_ua run_over_final vc_final vg_final
  end
end
quit
.endc
.end
