viobiasdac startup: full scale after a supply ramp, against full scale after a power-down release
.include ../spice/viobiasdac.sp
.param range_hi=0

.include chan.sp

* copy f: 10 ns ramp at 0.1 us; both asleep 12-17 us
* High pins follow the copy's own ramping supply, so none sits above it.
vddf vddf 0 pwl(0 0 0.1u 0 0.11u {vdd})
vpdf pdfs 0 pwl(0 0 12u 0 12.001u {vdd} 17u {vdd} 17.001u 0)
erngaf rgafs 0 vddf 0 {range_hi}
erngbf rgbfs 0 vddf 0 {1-range_hi}
* every code 31; A in {range_hi}, B in the other
xaf ioaf d4af d3af d2af d1af d0af rgaf pdaf vddf vddf vddf vddf vddf rgafs pdfs vddf chan rh={range_hi}
xbf iobf d4bf d3bf d2bf d1bf d0bf rgbf pdbf vddf vddf vddf vddf vddf rgbfs pdfs vddf chan rh={1-range_hi}
xf vddf 0 ioaf d4af d3af d2af d1af d0af rgaf pdaf iobf d4bf d3bf d2bf d1bf d0bf rgbf pdbf viobiasdac

* copy s: 100 us ramp from 0.1 us; both asleep 112-117 us
vdds vdds 0 pwl(0 0 0.1u 0 100.1u {vdd})
vpds pdss 0 pwl(0 0 112u 0 112.001u {vdd} 117u {vdd} 117.001u 0)
erngas rgass 0 vdds 0 {range_hi}
erngbs rgbss 0 vdds 0 {1-range_hi}
xas ioas d4as d3as d2as d1as d0as rgas pdas vdds vdds vdds vdds vdds rgass pdss vdds chan rh={range_hi}
xbs iobs d4bs d3bs d2bs d1bs d0bs rgbs pdbs vdds vdds vdds vdds vdds rgbss pdss vdds chan rh={1-range_hi}
xs vdds 0 ioas d4as d3as d2as d1as d0as rgas pdas iobs d4bs d3bs d2bs d1bs d0bs rgbs pdbs viobiasdac

.control
save i(v.xaf.vim) i(v.xbf.vim) i(v.xas.vim) i(v.xbs.vim)
+ @n.xf.xip.xsu.xminj.nsg13_lv_nmos[ids] @n.xs.xip.xsu.xminj.nsg13_lv_nmos[ids]
+ @n.xf.xip.xref.xmn1.nsg13_lv_nmos[ids] @n.xs.xip.xref.xmn1.nsg13_lv_nmos[ids]
* A 20 ns step limit: at ff, 105 C, 1.08 V the 10 ns ramp's copy fires its injector 120 ns after
* the ramp, and with steps of 50-100 ns there ngspice stops on 'timestep too small'. The start
* deck holds the firing itself with a 2 ns limit and mismatch samples.
tran 20n 132u 0 20n
let n = length(time)-1
let tend = time[n]
if tend < 131.99e-6
  echo "startup: the transient stopped at $&tend s; no figure"
  quit
end
* 10 us after each ramp, and 15 us after each release; A, then B
meas tran iafr avg i(v.xaf.vim) from=9.61u to=10.11u
meas tran iafp avg i(v.xaf.vim) from=31.5u to=32u
meas tran ibfr avg i(v.xbf.vim) from=9.61u to=10.11u
meas tran ibfp avg i(v.xbf.vim) from=31.5u to=32u
meas tran iasr avg i(v.xas.vim) from=109.6u to=110.1u
meas tran iasp avg i(v.xas.vim) from=131.5u to=132u
meas tran ibsr avg i(v.xbs.vim) from=109.6u to=110.1u
meas tran ibsp avg i(v.xbs.vim) from=131.5u to=132u
let ratio_fast = iafr/iafp
print ratio_fast
let ratio_fast = ibfr/ibfp
print ratio_fast
let ratio_slow = iasr/iasp
print ratio_slow
let ratio_slow = ibsr/ibsp
print ratio_slow
let ia_ramp_fast_ua = iafr*1e6
let ib_ramp_fast_ua = ibfr*1e6
let ia_ramp_slow_ua = iasr*1e6
let ib_ramp_slow_ua = ibsr*1e6
print ia_ramp_fast_ua ib_ramp_fast_ua ia_ramp_slow_ua ib_ramp_slow_ua
* injector peak, ramp and release, over the final I_REF
let iref_f = @n.xf.xip.xref.xmn1.nsg13_lv_nmos[ids][n]
meas tran injpk_ramp max @n.xf.xip.xsu.xminj.nsg13_lv_nmos[ids] from=0.1u to=11u
meas tran injpk_pd max @n.xf.xip.xsu.xminj.nsg13_lv_nmos[ids] from=17u to=20u
let inject_peak_ramp_iref = injpk_ramp/iref_f
let inject_peak_pd_iref = injpk_pd/iref_f
let inject_end_iref = @n.xf.xip.xsu.xminj.nsg13_lv_nmos[ids][n]/iref_f
let inject_slow_end_iref = @n.xs.xip.xsu.xminj.nsg13_lv_nmos[ids][n]/@n.xs.xip.xref.xmn1.nsg13_lv_nmos[ids][n]
print inject_peak_ramp_iref inject_peak_pd_iref inject_end_iref inject_slow_end_iref
quit
.endc
.end
