viobiasdac xtalk: one channel at full scale while the other wakes, changes range, steps its code and sleeps
.include ../spice/viobiasdac.sp
.param range_hi=0
.param agg_hi=1
.csparam vsup={vdd}

.include chan.sp

vdd vddn 0 {vdd}
vld vddl 0 {vdd}
vhi hi 0 {vdd}
vrv rgv 0 {vdd*range_hi}
* victim: awake from 0.5 us, full scale
vpv pdv 0 dc 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
* aggressor: wakes at 4 us, other range 7-10 us, code 0 13-16 us, asleep from 19 us
vpa pda 0 dc 0 pwl(0 {vdd} 4u {vdd} 4.001u 0 19u 0 19.001u {vdd})
vra rga 0 dc 0 pwl(0 {vdd*agg_hi} 7u {vdd*agg_hi} 7.001u {vdd*(1-agg_hi)} 10u {vdd*(1-agg_hi)} 10.001u {vdd*agg_hi})
vca cda 0 dc 0 pwl(0 {vdd} 13u {vdd} 13.001u 0 16u 0 16.001u {vdd})

* copy 1: A runs, B is the aggressor
xa1 ioa1 d4a1 d3a1 d2a1 d1a1 d0a1 rga1 pda1 hi hi hi hi hi rgv pdv vddl chan rh={range_hi}
xb1 iob1 d4b1 d3b1 d2b1 d1b1 d0b1 rgb1 pdb1 cda cda cda cda cda rga pda vddl chan rh=1
xip1 vddn 0 ioa1 d4a1 d3a1 d2a1 d1a1 d0a1 rga1 pda1 iob1 d4b1 d3b1 d2b1 d1b1 d0b1 rgb1 pdb1 viobiasdac
* copy 2: B runs, A is the aggressor
xa2 ioa2 d4a2 d3a2 d2a2 d1a2 d0a2 rga2 pda2 cda cda cda cda cda rga pda vddl chan rh=1
xb2 iob2 d4b2 d3b2 d2b2 d1b2 d0b2 rgb2 pdb2 hi hi hi hi hi rgv pdv vddl chan rh={range_hi}
xip2 vddn 0 ioa2 d4a2 d3a2 d2a2 d1a2 d0a2 rga2 pda2 iob2 d4b2 d3b2 d2b2 d1b2 d0b2 rgb2 pdb2 viobiasdac

.control
save i(v.xa1.vim) i(v.xb2.vim) v(xip1.vbp) v(xip2.vbp) v(xip1.im_b) v(xip2.im_a)
+ v(xip1.xip.xbias.la) v(xip1.xip.xbias.lb) v(xip2.xip.xbias.la) v(xip2.xip.xbias.lb)
tran 5n 22u 0 20n
let n = length(time)-1
let tend = time[n]
if tend < 21.99e-6
  echo "xtalk: the transient stopped at $&tend s; no figure"
else
  let idx = vector(length(time))
  * event times: wake, range away, range back, code 0, code 31, sleep
  let tev = vector(6)
  let tev[0] = 4e-6
  let tev[1] = 7e-6
  let tev[2] = 10e-6
  let tev[3] = 13e-6
  let tev[4] = 16e-6
  let tev[5] = 19e-6
  * victims: A in copy 1, B in copy 2
  foreach v 1 2
    if $v = 1
      let iv = i(v.xa1.vim)
      let vbp = v(xip1.vbp)
      let legv = v(xip1.xip.xbias.la)
      let lega = v(xip1.xip.xbias.lb)
      let ima = v(xip1.im_b)
    else
      let iv = i(v.xb2.vim)
      let vbp = v(xip2.vbp)
      let legv = v(xip2.xip.xbias.lb)
      let lega = v(xip2.xip.xbias.la)
      let ima = v(xip2.im_a)
    end
    let worst = 0
    let wset = 0
    let dvbp = 0
    let dlegv = 0
    let dlega = 0
    let dima = 0
    let k = 0
    while k < 6
      let te = tev[k]
      * reference: the 0.4 us before the event
      let pre = (time ge te - 0.45e-6) * (time lt te - 0.05e-6)
      let npre = mean(pre)
      let iref = mean(iv*pre)/npre
      let vbref = mean(vbp*pre)/npre
      let lvref = mean(legv*pre)/npre
      let laref = mean(lega*pre)/npre
      let imref = mean(ima*pre)/npre
      let win = (time ge te) * (time lt te + 2.9e-6)
      let dev = abs(iv - iref)*win
      let pk = vecmax(dev)/abs(iref)*100
      let out = dev gt 0.01*abs(iref)
      if vecmax(out) > 0
        let ko = vecmax(out*idx)
        let ts = (time[ko+1] - te)*1e6
      * ends inside the window: the output never came back within 1%
      if ko >= vecmax(win*idx)
        let ts = 1e3
      end
      else
        let ts = 0
      end
      let worst = (pk gt worst)*pk + (pk le worst)*worst
      let wset = (ts gt wset)*ts + (ts le wset)*wset
      let e1 = vecmax(abs(vbp - vbref)*win)*1e3
      let e2 = vecmax(abs(legv - lvref)*win)*1e3
      let e3 = vecmax(abs(lega - laref)*win)*1e3
      let e4 = vecmax(abs(ima - imref)*win)
      let dvbp = (e1 gt dvbp)*e1 + (e1 le dvbp)*dvbp
      let dlegv = (e2 gt dlegv)*e2 + (e2 le dlegv)*dlegv
      let dlega = (e3 gt dlega)*e3 + (e3 le dlega)*dlega
      let dima = (e4 gt dima)*e4 + (e4 le dima)*dima
      echo "xtalk: victim $v event $&k peak $&pk % settle $&ts us vbp $&e1 mV"
      let k = k + 1
    end
    let xtalk_pct = worst
    let xtalk_settle_us = wset
    print xtalk_pct xtalk_settle_us
    * the nodes that move: VBP, the two legs' mirror drains (mV), the other channel's IM (V)
    let vbp_dev_mv = dvbp
    let leg_run_dev_mv = dlegv
    let leg_other_dev_mv = dlega
    let im_other_dev_v = dima
    print vbp_dev_mv leg_run_dev_mv leg_other_dev_mv im_other_dev_v
  end
end
quit
.endc
.end
