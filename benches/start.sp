viobiasdac start: injector pulses, landing, fall-back and time to 1% after a 10 ns supply ramp and after a power-down release
.include ../spice/viobiasdac.sp
* sleep before the release: 1 us, or 2n for the PD glitch case
* extra load: cvbp from VBP to VDD, cvbps from VBP to VSS, cvbn from VBN to VSS
.param pdw=1u cvbp=0 cvbps=0 cvbn=0
.csparam vsup={vdd}
.csparam tsl={pdw}

.include chan.sp

* 10 ns ramp at 0.1 us; both asleep from 2.5 us for pdw, released at 2.5 us + pdw
* High pins follow the ramping supply, so none sits above it.
vdd vddn 0 pwl(0 0 0.1u 0 0.11u {vdd})
vlo lo 0 0
vpd pds 0 pwl(0 0 2.5u 0 2.501u {vdd} {2.5u+pdw} {vdd} {2.501u+pdw} 0)
* every code 31, A low, B high
xa ioa d4a d3a d2a d1a d0a rga pda vddn vddn vddn vddn vddn lo pds vddn chan rh=0
xb iob d4b d3b d2b d1b d0b rgb pdb vddn vddn vddn vddn vddn vddn pds vddn chan rh=1
* the start-up's VBP pin through a meter: what it draws from VBP is the injector's current
xdut vddn 0 ioa d4a d3a d2a d1a d0a rga pda iob d4b d3b d2b d1b d0b rgb pdb
+ vbp vbp vbps vbn im_a im_a im_b im_b viobiasdac_taps
vinj vbp vbps 0
cvbp vbp vddn {cvbp+1e-18}
cvbps vbp 0 {cvbps+1e-18}
cvbn vbn 0 {cvbn+1e-18}

.control
save i(v.xa.vim) i(v.xb.vim) i(vinj) v(pds) v(vbp) v(vbn)
+ @n.xdut.xref.xmp1.nsg13_lv_pmos[ids]
* The injector's gate line switches in a few ns; with a 2 ns limit one sample in 60 stopped on
* 'timestep too small' there.
let tstop = 5e-6 + tsl
tran 1n $&tstop 0 1n
if time[length(time)-1] < tstop - 1e-9
  echo "start: the transient stopped before its end; no figure"
  quit
end
linearize
let n = length(time)-1
let idx = vector(length(time))
let iref = @n.xdut.xref.xmp1.nsg13_lv_pmos[ids]
let iinj = i(vinj)
let ia = i(v.xa.vim)
let ib = i(v.xb.vim)
* event 1: the supply ramp, from its start; event 2: the release, from the PD pin's 50% point
let k = 1
while k < 3
  if k eq 1
    let t0 = 0.1e-6
    let t9 = 2.5e-6
  else
    let t0 = 2.5005e-6 + tsl
    let t9 = tstop
  end
  let tw = t9 - 0.4e-6
  let k9 = vecmax((time le t9)*idx)
  meas tran irf avg iref from=$&tw to=$&t9
  meas tran iaf avg ia from=$&tw to=$&t9
  meas tran ibf avg ib from=$&tw to=$&t9
  let inev = (time ge t0) * (time le t9)
  * injector pulses: rises through 10% of I_REF
  let on = (iinj gt 0.1*irf) * inev
  let rise = (on[1,n] - on[0,n-1]) gt 0.5
  let inj_pulses = mean(rise)*n
  print inj_pulses
  * the pulse's end: the last fall through 10% of I_REF before the final window
  let fall = ((on[0,n-1] - on[1,n]) gt 0.5) * (time[1,n] lt tw)
  let kend = vecmax(fall*idx[1,n])
  if kend < 1
    echo "start: no injector pulse ended before the final window of event $&k; no landing"
  else
    let landing = iref[kend]/irf
    print landing
    * fall-back: largest drop of I_REF below its highest value since the pulse ended
    let kw = vecmin(idx + (time lt tw)*1e9)
    let top = iref[kend]
    let drop = 0
    let j = kend
    while j < kw
      let top = (top gt iref[j])*top + (top le iref[j])*iref[j]
      let drop = (drop gt top - iref[j])*drop + (drop le top - iref[j])*(top - iref[j])
      let j = j + 1
    end
    let fallback_pct = 100*drop/irf
    print fallback_pct
    * injector's current once landed, in % of I_REF
    let iinja = abs(iinj)
    meas tran injf max iinja from=$&tw to=$&t9
    let inj_off_pct = 100*injf/irf
    print inj_off_pct
    * the loop's own tau from the tail: its error from 5% to 1% of I_REF
    let err = abs(iref - irf)*inev
    let k5 = vecmax((err gt 0.05*irf)*idx)
    let k1 = vecmax((err gt 0.01*irf)*idx)
    if k5 > kend
      let tau_ns = (time[k1] - time[k5])/ln(5)*1e9
      print tau_ns
    end
  end
  * last exit from 1% of final, each output
  let oa = (abs(ia - iaf) gt 0.01*iaf) * inev
  let ob = (abs(ib - ibf) gt 0.01*ibf) * inev
  let koa = vecmax(oa*idx)
  let kob = vecmax(ob*idx)
  if koa < k9
    let t_1pct_us = (time[koa+1] - t0)*1e6
    print t_1pct_us
  else
    echo "start: output A not within 1% by the end of event $&k; no figure"
  end
  if kob < k9
    let t_1pct_us = (time[kob+1] - t0)*1e6
    print t_1pct_us
  else
    echo "start: output B not within 1% by the end of event $&k; no figure"
  end
  let iref_ua = irf*1e6
  let ia_ua = iaf*1e6
  let ib_ua = ibf*1e6
  print iref_ua ia_ua ib_ua
  let k = k + 1
end
quit
.endc
.end
