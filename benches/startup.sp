viobiasdac startup: full scale after a supply ramp, against full scale after a power-down release
.include ../spice/viobiasdac.sp
.param range_hi=0

* copy f: 10 ns ramp at 0.1 us; PD high 12-17 us
* High pins follow the copy's own ramping supply, so none sits above it.
vddf vddf 0 pwl(0 0 0.1u 0 0.11u {vdd})
vldf vldf 0 pwl(0 0 0.1u 0 0.11u {vdd})
vpdf pdfs 0 pwl(0 0 12u 0 12.001u {vdd} 17u {vdd} 17.001u 0)
erngf rgfs 0 vddf 0 {range_hi}
rpdf pdf pdfs 1k
rrgf rgf rgfs 1k
rd4f d4f vddf 1k
rd3f d3f vddf 1k
rd2f d2f vddf 1k
rd1f d1f vddf 1k
rd0f d0f vddf 1k
xf vddf 0 iof d4f d3f d2f d1f d0f rgf pdf viobiasdac
vimf ldf iof 0
xldf ldf ldf vldf vldf sg13_lv_pmos w={8u+56u*range_hi} l=1u ng={1+7*range_hi}
cldf ldf 0 2p

* copy s: 100 us ramp from 0.1 us; PD high 112-117 us
vdds vdds 0 pwl(0 0 0.1u 0 100.1u {vdd})
vlds vlds 0 pwl(0 0 0.1u 0 100.1u {vdd})
vpds pdss 0 pwl(0 0 112u 0 112.001u {vdd} 117u {vdd} 117.001u 0)
erngs rgss 0 vdds 0 {range_hi}
rpds pds pdss 1k
rrgs rgs rgss 1k
rd4s d4s vdds 1k
rd3s d3s vdds 1k
rd2s d2s vdds 1k
rd1s d1s vdds 1k
rd0s d0s vdds 1k
xs vdds 0 ios d4s d3s d2s d1s d0s rgs pds viobiasdac
vims lds ios 0
xlds lds lds vlds vlds sg13_lv_pmos w={8u+56u*range_hi} l=1u ng={1+7*range_hi}
clds lds 0 2p

.control
save i(vimf) i(vims) @n.xf.xsu.xminj.nsg13_lv_nmos[ids] @n.xs.xsu.xminj.nsg13_lv_nmos[ids]
+ @n.xf.xref.xmn1.nsg13_lv_nmos[ids] @n.xs.xref.xmn1.nsg13_lv_nmos[ids]
* A 20 ns step limit: at ff, 105 C, 1.08 V the 10 ns ramp's copy fires its injector 120 ns after
* the ramp, and with steps of 50-100 ns there ngspice stops on 'timestep too small'.
tran 20n 132u 0 20n
let n = length(time)-1
let tend = time[n]
if tend < 131.99e-6
  echo "startup: the transient stopped at $&tend s; no figure"
else
  * 10 us after each ramp, and 15 us after each release
  meas tran ifr avg i(vimf) from=9.61u to=10.11u
  meas tran ifp avg i(vimf) from=31.5u to=32u
  meas tran isr avg i(vims) from=109.6u to=110.1u
  meas tran isp avg i(vims) from=131.5u to=132u
  let ratio_fast = ifr/ifp
  let ratio_slow = isr/isp
  print ratio_fast ratio_slow
  let i_ramp_fast_ua = ifr*1e6
  let i_pd_fast_ua = ifp*1e6
  let i_ramp_slow_ua = isr*1e6
  let i_pd_slow_ua = isp*1e6
  print i_ramp_fast_ua i_pd_fast_ua i_ramp_slow_ua i_pd_slow_ua
  let inject_ua = @n.xf.xsu.xminj.nsg13_lv_nmos[ids][n]*1e6
  let inject_slow_ua = @n.xs.xsu.xminj.nsg13_lv_nmos[ids][n]*1e6
  print inject_ua inject_slow_ua
  * injector peak, ramp and release, over the final I_REF
  let iref_f = @n.xf.xref.xmn1.nsg13_lv_nmos[ids][n]
  meas tran injpk_ramp max @n.xf.xsu.xminj.nsg13_lv_nmos[ids] from=0.1u to=11u
  meas tran injpk_pd max @n.xf.xsu.xminj.nsg13_lv_nmos[ids] from=17u to=20u
  let inject_peak_ramp_iref = injpk_ramp/iref_f
  let inject_peak_pd_iref = injpk_pd/iref_f
  let inject_end_iref = @n.xf.xsu.xminj.nsg13_lv_nmos[ids][n]/iref_f
  print inject_peak_ramp_iref inject_peak_pd_iref inject_end_iref
end
quit
.endc
.end
