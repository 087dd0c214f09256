viobiasdac dnl: static linearity from one DC sweep of the code, checked against one transient
* The dc sweep steps vcode through 0..31 and the drivers make step i the Gray code of i: one bit
* changes a step, and at tt and ff_hot about half of the points converge from the one before (one
* in six in binary order; at ss_cold hardly any). A point that fails restarts gmin stepping from
* zero, hence the check of I_REF at every code.
.include ../spice/viobiasdac.sp
.param range_hi=0
.csparam vsup={vdd}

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
* both channels on the same code: A in the bench's range, B in the other
.include chan.sp
vrgb rgsb 0 {vdd*(1-range_hi)}
xa ioa d4a d3a d2a d1a d0a rga pda d4s d3s d2s d1s d0s rgs pds vddl chan rh={range_hi}
xb iob d4b d3b d2b d1b d0b rgb pdb d4s d3s d2s d1s d0s rgsb pds vddl chan rh={1-range_hi}
xdut vddn 0 ioa d4a d3a d2a d1a d0a rga pda iob d4b d3b d2b d1b d0b rgb pdb viobiasdac

.control
save i(v.xa.vim) i(v.xb.vim) @n.xdut.xip.xref.xmn1.nsg13_lv_nmos[ids] v(d4s) v(d3s) v(d2s) v(d1s) v(d0s)
* A 10 ns step limit: at the firing one sample in 180 stopped on 'timestep too small' with 50 ns
* (on KLU) and another with 20 ns (on Sparse).
tran 10n 8u 0 10n
let tend = time[length(time)-1]
if tend < 7.99e-6
  echo "dnl: the transient stopped at $&tend s; no figure"
  quit
end
meas tran itra avg i(v.xa.vim) from=7.5u to=8u
meas tran itrb avg i(v.xb.vim) from=7.5u to=8u
meas tran ireftr avg @n.xdut.xip.xref.xmn1.nsg13_lv_nmos[ids] from=7.5u to=8u
set tplot = $curplot
* code sweep
* KLU for the sweep alone: it saves a fifth of the sweep, but on the transient it stalls Newton
* (30 iterations a point) on some netlists.
option klu
dc vcode 0 31 1
if length(i(v.xa.vim)) < 32
  echo "dnl: the code sweep stopped short of 32 points; no figure"
  quit
end
* sort by code, read back from the drivers
let ia = vector(32)*0 - 1
let ib = vector(32)*0 - 1
let ira = vector(32)
let j = 0
while j < 32
  let c = floor((16*v(d4s)[j] + 8*v(d3s)[j] + 4*v(d2s)[j] + 2*v(d1s)[j] + v(d0s)[j])/vsup + 0.5)
  let ia[c] = i(v.xa.vim)[j]
  let ib[c] = i(v.xb.vim)[j]
  let ira[c] = @n.xdut.xip.xref.xmn1.nsg13_lv_nmos[ids][j]
  let j = j + 1
end
if vecmin(ia) < 0 or vecmin(ib) < 0
  echo "dnl: the sweep missed a code; no figure"
  quit
end
let itra = {$tplot}.itra
let itrb = {$tplot}.itrb
let ireftr = {$tplot}.ireftr
let errfa = abs(ia[31] - itra)/itra
let errfb = abs(ib[31] - itrb)/itrb
let errfs = (errfa gt errfb)*errfa + (errfa le errfb)*errfb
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
* worst |DNL| and |INL|, and their codes; channel 1 is A, 2 is B
let iref_ua = ireftr*1e6
print iref_ua
foreach ch 1 2
  if $ch = 1
    let ic = ia
  else
    let ic = ib
  end
  let lsb = (ic[31] - ic[0])/31
  let dnlw = 0
  let inlw = 0
  let kdnl = 0
  let kinl = 0
  let k = 1
  while k < 32
    let d = abs((ic[k] - ic[k-1])/lsb - 1)
    let e = abs((ic[k] - ic[0])/lsb - k)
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
  echo "dnl: channel $ch"
  let dnl_lsb = dnlw
  let inl_lsb = inlw
  let lsb_ua = lsb*1e6
  let i0_ua = ic[0]*1e6
  let i31_ua = ic[31]*1e6
  print dnl_lsb inl_lsb lsb_ua i0_ua i31_ua kdnl kinl
end
quit
.endc
.end
