viobiasdac dnl: static linearity from DC operating points, checked against one transient
* Range {range_hi}. One transient at code 31 (PD released at 0.5 us, 12 us run) gives the settled
* full-scale current and I_REF. Then the code sources are altered and an operating point is solved
* for each code 0..31 in the same run (the mismatch draw is the same, DR-8). The operating point at
* code 31 must carry the transient's output current within 0.1%, and every operating point the
* transient's I_REF within 0.1% (so no point has fallen into the reference's zero state);
* otherwise no figure is printed.
* Endpoint LSB = (I31 - I0)/31; DNL_k = (I_k - I_(k-1))/LSB - 1 (k = 1..31);
* INL_k = (I_k - I0)/LSB - k. Prints dnl_lsb (worst |DNL|), inl_lsb (worst |INL|), iref_ua.
.include ../spice/viobiasdac.sp
.param range_hi=0
.csparam vsup={vdd}

vdd vddn 0 {vdd}
vld vddl 0 {vdd}
vrg rgs 0 {vdd*range_hi}
vpd pds 0 dc 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
* code sources, one a bit, altered between operating points
vd4 d4s 0 {vdd}
vd3 d3s 0 {vdd}
vd2 d2s 0 {vdd}
vd1 d1s 0 {vdd}
vd0 d0s 0 {vdd}
rpd pd pds 1k
rrg rg rgs 1k
rd4 d4 d4s 1k
rd3 d3 d3s 1k
rd2 d2 d2s 1k
rd1 d1 d1s 1k
rd0 d0 d0s 1k
xdut vddn 0 io d4 d3 d2 d1 d0 rg pd viobiasdac
vim ld io 0
* load: the range's diode-connected PMOS, 8 um per finger, 1 finger low and 8 high
xld ld ld vddl vddl sg13_lv_pmos w={8u+56u*range_hi} l=1u ng={1+7*range_hi}
cld ld 0 2p

.control
save i(vim) @n.xdut.xref.xmn1.nsg13_lv_nmos[ids]
tran 20n 12u 0 50n
set tplot = $curplot
let tend = time[length(time)-1]
if tend < 11.99e-6
  echo "dnl: the transient stopped at $&tend s; no figure"
  quit
end
meas tran itr avg i(vim) from=11.5u to=12u
meas tran ireftr avg @n.xdut.xref.xmn1.nsg13_lv_nmos[ids] from=11.5u to=12u
let ia = vector(32)
let ira = vector(32)
let k = 0
while k < 32
  let b4 = floor(k/16) - 2*floor(k/32)
  let b3 = floor(k/8) - 2*floor(k/16)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b0 = k - 2*floor(k/2)
  let v4 = b4*vsup
  let v3 = b3*vsup
  let v2 = b2*vsup
  let v1 = b1*vsup
  let v0 = b0*vsup
  alter vd4 dc = $&v4
  alter vd3 dc = $&v3
  alter vd2 dc = $&v2
  alter vd1 dc = $&v1
  alter vd0 dc = $&v0
  op
  let iop = i(vim)
  let irop = @n.xdut.xref.xmn1.nsg13_lv_nmos[ids]
  set oplot = $curplot
  setplot $tplot
  let ia[k] = {$oplot}.iop
  let ira[k] = {$oplot}.irop
  destroy $oplot
  let k = k + 1
end
let errfs = abs(ia[31] - itr)/itr
let erref = vecmax(abs(ira - ireftr))/ireftr
let op_vs_tran_pct = errfs*100
let iref_op_spread_pct = erref*100
print op_vs_tran_pct iref_op_spread_pct
if errfs > 1e-3
  echo "dnl: the operating point at code 31 differs from the transient by more than 0.1%; no figure"
else
  if erref > 1e-3
    echo "dnl: an operating point's I_REF differs from the transient's by more than 0.1%; no figure"
  else
    let lsb = (ia[31] - ia[0])/31
    let dnlw = 0
    let inlw = 0
    let k = 1
    while k < 32
      let d = abs((ia[k] - ia[k-1])/lsb - 1)
      let e = abs((ia[k] - ia[0])/lsb - k)
      if d > dnlw
        let dnlw = d
        let kdnl = k
      end
      if e > inlw
        let inlw = e
        let kinl = k
      end
      let k = k + 1
    end
    let dnl_lsb = dnlw
    let inl_lsb = inlw
    let iref_ua = ireftr*1e6
    let lsb_ua = lsb*1e6
    let i0_ua = ia[0]*1e6
    let i31_ua = ia[31]*1e6
    print dnl_lsb inl_lsb iref_ua lsb_ua i0_ua i31_ua
    if dnlw > 0
      print kdnl
    end
    if inlw > 0
      print kinl
    end
  end
end
quit
.endc
.end
