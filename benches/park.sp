viobiasdac park: pdpark with the reference group as its load: the reference's release after a channel's PD falls, and the lines' park after both sleep
* The reference group's schematics are the load: bmref, the start-up and the legs take PD and
* PDN, and VBP and VBN are their lines.
.include ../spice/bmref.sp
.include ../spice/startup.sp
.include ../spice/biasgen.sp
.csparam vsup={vdd}

* supply ramp at 0.1 us; A sleeps at 3 us, B at 3.5 us; A wakes at 6 us
vdd vddn 0 pwl(0 0 0.1u 0 0.11u {vdd})
vpa pda 0 pwl(0 0 3u 0 3.001u {vdd} 6u {vdd} 6.001u 0)
vpb pdb 0 pwl(0 0 3.5u 0 3.501u {vdd})

xpark vddn 0 pda pdb pdr pdr_n vbp vbn pdpark
xref vddn 0 vbp vbn pdr pdr_n vbp isu bmref
xsu vddn 0 vbp vbn pdr pdr_n isu vbp startup
xbias vddn 0 vbp vbn lega legb pdr pdr_n biasgen
* legs into the masters' drop
rla lega 0 40k $ about 0.3 V at 8 I_REF, a master's gate
rlb legb 0 40k $ as rla
* wire loads and the steers' gates
* Estimates as in the IP's top: the lines and the PD pair run the reference strip, PD on to both
* steers.
cw_vbp vbp 0 12f $ estimate: 60 um
cw_vbn vbn 0 12f $ estimate: 60 um
cw_pdr pdr 0 22f $ estimate: 110 um
cw_pdrn pdr_n 0 12f $ estimate: 60 um
cst pdr 0 10f $ both steers' four PDR gates, 1.2 um2 of gate

.control
save v(pda) v(pdb) v(pdr) v(pdr_n) v(vbp) v(vbn)
tran 1n 8u 0 5n
if time[length(time)-1] < 7.99e-6
  echo "park: the transient stopped before its end; no figure"
  quit
end
* running lines before the sleep
meas tran vbn_run avg v(vbn) from=2.5u to=3u
meas tran vbp_run avg v(vbp) from=2.5u to=3u
let vhalf = vsup/2
let vbp_park = 0.9*vsup
let vbn_park = 0.1*vbn_run
* sleep: B's PD is the later
meas tran t_b when v(pdb)=$&vhalf rise=1
meas tran t_pd when v(pdr)=$&vhalf rise=1 td=3.4u
meas tran t_vbp when v(vbp)=$&vbp_park rise=1 td=3.4u
meas tran t_vbn when v(vbn)=$&vbn_park fall=1 td=3.4u
* release: A's PD falls
meas tran t_a when v(pda)=$&vhalf fall=1 td=5.9u
meas tran t_rel when v(pdr)=$&vhalf fall=1 td=5.9u
meas tran t_reln when v(pdr_n)=$&vhalf rise=1 td=5.9u
meas tran vbn_again avg v(vbn) from=7.5u to=8u
let sleep_ns = (t_pd - t_b)*1e9
let vbp_park_ns = (t_vbp - t_b)*1e9
let vbn_park_ns = (t_vbn - t_b)*1e9
let park_ns = vbp_park_ns
if vbn_park_ns > vbp_park_ns
  let park_ns = vbn_park_ns
end
let release_ns = (t_rel - t_a)*1e9
let release_n_ns = (t_reln - t_a)*1e9
if release_n_ns > release_ns
  let release_ns = release_n_ns
end
* the reference back at its point
let restart_rel = vbn_again/vbn_run
print vbn_run vbp_run sleep_ns vbp_park_ns vbn_park_ns park_ns release_ns restart_rel
quit
.endc
.end
