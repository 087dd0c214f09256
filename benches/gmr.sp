viobiasdac gmr: constant-gm tracking, load gm at full scale times the reference resistor
* gmr_rel = gm(load) * R(reference) over the same product at tt, 27 C, 1.2 V, from an operating
* point that must carry the settled transient's currents within 0.1%.
* Typical products: gmr_abs of this bench's own tt, 27 C run with the extracted core
* (`signoff sim signoff/viobiasdac.toml gmr --corner tt`, 2026-12-26: gm 131.97 uS and
* 1055.4 uS, R 118.20 kOhm). They go stale with any resize; the row gmr_typical catches that.
.param gmr_tt_lo=15.59797082
.param gmr_tt_hi=124.74723523
.include ../spice/viobiasdac.sp
.param range_hi=0
.csparam rh={range_hi}
.csparam gtlo={gmr_tt_lo}
.csparam gthi={gmr_tt_hi}

.include chan.sp

vdd vddn 0 {vdd}
vld vddl 0 {vdd}
vhi hi 0 {vdd}
vrga rgsa 0 {vdd*range_hi}
vrgb rgsb 0 {vdd*(1-range_hi)}
vpd pds 0 dc 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
* A in the bench's range, B in the other, both at code 31
xa ioa d4a d3a d2a d1a d0a rga pda hi hi hi hi hi rgsa pds vddl chan rh={range_hi}
xb iob d4b d3b d2b d1b d0b rgb pdb hi hi hi hi hi rgsb pds vddl chan rh={1-range_hi}
xdut vddn 0 ioa d4a d3a d2a d1a d0a rga pda iob d4b d3b d2b d1b d0b rgb pdb viobiasdac

.control
save i(v.xa.vim) i(v.xb.vim) @n.xdut.xip.xref.xmn1.nsg13_lv_nmos[ids] @n.xdut.xip.xref.xmn2.nsg13_lv_nmos[ids]
+ @n.xdut.xip.xref.xmnc.nsg13_lv_nmos[ids]
+ v(xdut.xip.xref.s2) @n.xa.xld.nsg13_lv_pmos[gm] @n.xb.xld.nsg13_lv_pmos[gm]
tran 20n 12u 0 50n
let tend = time[length(time)-1]
if tend < 11.99e-6
  echo "gmr: the transient stopped at $&tend s; no figure"
  quit
end
meas tran itra avg i(v.xa.vim) from=11.5u to=12u
meas tran itrb avg i(v.xb.vim) from=11.5u to=12u
meas tran ireftr avg @n.xdut.xip.xref.xmn1.nsg13_lv_nmos[ids] from=11.5u to=12u
set tplot = $curplot
op
let ioa = i(v.xa.vim)
let iob = i(v.xb.vim)
let irefop = @n.xdut.xip.xref.xmn1.nsg13_lv_nmos[ids]
let erra = abs(ioa - {$tplot}.itra)/{$tplot}.itra
let errb = abs(iob - {$tplot}.itrb)/{$tplot}.itrb
let erri = (erra gt errb)*erra + (erra le errb)*errb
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
    * R carries MN2's current and the start-up's copy finger's
    let rref = v(xdut.xip.xref.s2)/(@n.xdut.xip.xref.xmn2.nsg13_lv_nmos[ids] + @n.xdut.xip.xref.xmnc.nsg13_lv_nmos[ids])
    let r_kohm = rref*1e-3
    let iref_ua = irefop*1e6
    print r_kohm iref_ua
    * A in range_hi, B in the other
    let gma = @n.xa.xld.nsg13_lv_pmos[gm]
    let gmb = @n.xb.xld.nsg13_lv_pmos[gm]
    let gmr_abs = gma*rref
    let gm_us = gma*1e6
    let iout_ua = ioa*1e6
    print gmr_abs gm_us iout_ua
    let gmr_rel = gmr_abs/((1 - rh)*gtlo + rh*gthi)
    print gmr_rel
    let gmr_abs = gmb*rref
    let gm_us = gmb*1e6
    let iout_ua = iob*1e6
    print gmr_abs gm_us iout_ua
    let gmr_rel = gmr_abs/(rh*gtlo + (1 - rh)*gthi)
    print gmr_rel
  end
end
quit
.endc
.end
