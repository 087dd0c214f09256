viobiasdac gmr: constant-gm tracking, load gm at full scale times the reference resistor
* gmr_rel = gm(load) * R(reference) over the same product at tt, 27 C, 1.2 V, from an operating
* point that must carry the settled transient's currents within 0.1%.
* Typical products: gmr_abs of this bench's own tt, 27 C run with the extracted core
* (`signoff sim signoff/viobiasdac.toml gmr --corner tt`, 2026-12-25: gm 131.400 uS and
* 1050.43 uS, R 148.667 kOhm). They go stale with any resize; the row gmr_typical catches that.
.param gmr_tt_lo=19.534813454
.param gmr_tt_hi=156.16348707
.include ../spice/viobiasdac.sp
.param range_hi=0
.csparam rh={range_hi}
.csparam gtlo={gmr_tt_lo}
.csparam gthi={gmr_tt_hi}

vdd vddn 0 {vdd}
vld vddl 0 {vdd}
vhi hi 0 {vdd}
vrg rgs 0 {vdd*range_hi}
vpd pds 0 dc 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rpd pd pds 1k
rrg rg rgs 1k
rd4 d4 hi 1k
rd3 d3 hi 1k
rd2 d2 hi 1k
rd1 d1 hi 1k
rd0 d0 hi 1k
xdut vddn 0 io d4 d3 d2 d1 d0 rg pd viobiasdac
vim ld io 0
* load: the range's diode-connected PMOS, 8 um per finger, 1 finger low and 8 high
xld ld ld vddl vddl sg13_lv_pmos w={8u+56u*range_hi} l=1u ng={1+7*range_hi}
cld ld 0 2p

.control
save i(vim) @n.xdut.xref.xmn1.nsg13_lv_nmos[ids] @n.xdut.xref.xmn2.nsg13_lv_nmos[ids]
+ v(xdut.xref.s2) @n.xld.nsg13_lv_pmos[gm]
tran 20n 12u 0 50n
let tend = time[length(time)-1]
if tend < 11.99e-6
  echo "gmr: the transient stopped at $&tend s; no figure"
  quit
end
meas tran itr avg i(vim) from=11.5u to=12u
meas tran ireftr avg @n.xdut.xref.xmn1.nsg13_lv_nmos[ids] from=11.5u to=12u
set tplot = $curplot
op
let iop = i(vim)
let irefop = @n.xdut.xref.xmn1.nsg13_lv_nmos[ids]
let erri = abs(iop - {$tplot}.itr)/{$tplot}.itr
let errr = abs(irefop - {$tplot}.ireftr)/{$tplot}.ireftr
let op_vs_tran_pct = 100*erri
let iref_op_vs_tran_pct = 100*errr
print op_vs_tran_pct iref_op_vs_tran_pct
if erri > 1e-3
  echo "gmr: the operating point's output current differs from the transient's by more than 0.1%; no figure"
else
  if errr > 1e-3
    echo "gmr: the operating point's I_REF differs from the transient's by more than 0.1%; no figure"
  else
    let gm = @n.xld.nsg13_lv_pmos[gm]
    let rref = v(xdut.xref.s2)/@n.xdut.xref.xmn2.nsg13_lv_nmos[ids]
    let gmr_abs = gm*rref
    let gm_us = gm*1e6
    let r_kohm = rref*1e-3
    let iout_ua = iop*1e6
    let iref_ua = irefop*1e6
    print gmr_abs gm_us r_kohm iout_ua iref_ua
    let gtyp = (1 - rh)*gtlo + rh*gthi
    let gmr_rel = gmr_abs/gtyp
    print gmr_rel
  end
end
quit
.endc
.end
