viobiasdac dnl: static linearity from one DC sweep of the code, checked against one transient
* The dc sweep steps vcode through 0..31 and the drivers make step i the Gray code of i: one bit
* changes a step, and at tt and ff_hot about half of the points converge from the one before (one
* in six in binary order; at ss_cold hardly any). A point that fails restarts gmin stepping from
* zero, hence the check of I_REF at every code.
.include ../spice/viobiasdac.sp
.param range_hi=0
.csparam vsup={vdd}
.option klu

vdd vddn 0 {vdd}
vld vddl 0 {vdd}
vrg rgs 0 {vdd*range_hi}
vpd pds 0 dc 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
* code step: 21 is Gray code 31
vcode code 0 21
* code drivers: bit k of Gray(step) = bit k xor bit k+1 of step
bd4 d4s 0 v={vdd}*abs(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32) - floor((v(code)+0.5)/32))
bd3 d3s 0 v={vdd}*abs(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16) - floor((v(code)+0.5)/16) + 2*floor((v(code)+0.5)/32))
bd2 d2s 0 v={vdd}*abs(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8) - floor((v(code)+0.5)/8) + 2*floor((v(code)+0.5)/16))
bd1 d1s 0 v={vdd}*abs(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4) - floor((v(code)+0.5)/4) + 2*floor((v(code)+0.5)/8))
bd0 d0s 0 v={vdd}*abs(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2) - floor((v(code)+0.5)/2) + 2*floor((v(code)+0.5)/4))
rpd pd pds 1k
rrg rg rgs 1k
rd4 d4 d4s 1k
rd3 d3 d3s 1k
rd2 d2 d2s 1k
rd1 d1 d1s 1k
rd0 d0 d0s 1k
xdut vddn 0 io d4 d3 d2 d1 d0 rg pd viobiasdac
vim ld io 0
* load: 8 um a finger, 1 finger low and 8 high
xld ld ld vddl vddl sg13_lv_pmos w={8u+56u*range_hi} l=1u ng={1+7*range_hi}
cld ld 0 2p

.control
save i(vim) @n.xdut.xref.xmn1.nsg13_lv_nmos[ids] v(d4s) v(d3s) v(d2s) v(d1s) v(d0s)
tran 20n 8u 0 50n
let tend = time[length(time)-1]
if tend < 7.99e-6
  echo "dnl: the transient stopped at $&tend s; no figure"
  quit
end
meas tran itr avg i(vim) from=7.5u to=8u
meas tran ireftr avg @n.xdut.xref.xmn1.nsg13_lv_nmos[ids] from=7.5u to=8u
set tplot = $curplot
* code sweep; a failed point goes straight to gmin stepping
option noopiter
dc vcode 0 31 1
if length(i(vim)) < 32
  echo "dnl: the code sweep stopped short of 32 points; no figure"
  quit
end
* sort by code, read back from the drivers
let ia = vector(32)*0 - 1
let ira = vector(32)
let j = 0
while j < 32
  let c = floor((16*v(d4s)[j] + 8*v(d3s)[j] + 4*v(d2s)[j] + 2*v(d1s)[j] + v(d0s)[j])/vsup + 0.5)
  let ia[c] = i(vim)[j]
  let ira[c] = @n.xdut.xref.xmn1.nsg13_lv_nmos[ids][j]
  let j = j + 1
end
if vecmin(ia) < 0
  echo "dnl: the sweep missed a code; no figure"
  quit
end
let itr = {$tplot}.itr
let ireftr = {$tplot}.ireftr
let errfs = abs(ia[31] - itr)/itr
let erref = vecmax(abs(ira - ireftr))/ireftr
let op_vs_tran_pct = errfs*100
let iref_op_spread_pct = erref*100
print op_vs_tran_pct iref_op_spread_pct
if errfs > 1e-3
  echo "dnl: the sweep's code 31 differs from the transient by more than 0.1%; no figure"
  quit
end
if erref > 1e-3
  echo "dnl: a code's I_REF differs from the transient's by more than 0.1%; no figure"
  quit
end
* worst |DNL| and |INL|, and their codes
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
quit
.endc
.end
