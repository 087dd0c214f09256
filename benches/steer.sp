viobiasdac steer: one channel's steer with its core as load: the bit lines' switching after a code step, and their park after a range change
* dac_core's schematic is the load; the leg is an ideal 8 I_REF into IM.
.include ../spice/dac_core.sp
.csparam vsup={vdd}

vdd vddn 0 {vdd}
vlo lo 0 0
vpdr pdr 0 0
vpd pd 0 0
* code 0 until 1 us, then 31; low range until 3 us, then high
* The lines are judged against the master's line itself, so the figure is the switches' own
* tracking, not the master's settling.
vcode dall 0 pwl(0 0 1u 0 1.001u {vdd})
vrng rng 0 pwl(0 0 3u 0 3.001u {vdd})
ileg vddn im 8u
vio io 0 0.7

xst vddn 0 im gl gh vcl vch gl4 gl3 gl2 gl1 gl0 gh4 gh3 gh2 gh1 gh0
+ dall dall dall dall dall rng pd pdr steer
xcore io 0 gl gh gl4 gl3 gl2 gl1 gl0 gh4 gh3 gh2 gh1 gh0 vcl vch dac_core
* the lines' wiring between steer and core
* Estimates as in the IP's top (chwires): about 25 um of Metal2 each.
cgl gl 0 5f $ estimate
cgh gh 0 5f $ estimate
cgl4 gl4 0 5f $ estimate
cgh4 gh4 0 5f $ estimate
cgl0 gl0 0 5f $ estimate
cgh0 gh0 0 5f $ estimate

.control
save v(dall) v(rng) v(gl) v(gh) v(gl4) v(gl0) v(gh4) v(gh0) i(vio)
tran 1n 5u 0 5n
if time[length(time)-1] < 4.99e-6
  echo "steer: the transient stopped before its end; no figure"
  quit
end
let vhalf = vsup/2
* code step, low range: bit 4 and bit 0 onto GL
meas tran t_code when v(dall)=$&vhalf rise=1
* against the master's line as it moves: GL itself dips as the array's gates join it
let dl4 = v(gl4) - 0.99*v(gl)
let dl0 = v(gl0) - 0.99*v(gl)
meas tran t_l4 when dl4=0 rise=1 td=0.9u
meas tran t_l0 when dl0=0 rise=1 td=0.9u
* range change: GL's lines are parked
meas tran t_rng when v(rng)=$&vhalf rise=1
meas tran gl_low avg v(gl) from=2.5u to=3u
meas tran gh_high avg v(gh) from=4.5u to=5u
let gl_park = 0.1*gl_low
meas tran t_pk when v(gl4)=$&gl_park fall=1 td=2.9u
meas tran gl4_parked avg v(gl4) from=4.5u to=5u
meas tran io_low avg i(vio) from=2.5u to=3u
meas tran io_high avg i(vio) from=4.5u to=5u
let bit_ns = (t_l4 - t_code)*1e9
let bit0_ns = (t_l0 - t_code)*1e9
if bit0_ns > bit_ns
  let bit_ns = bit0_ns
end
let park_ns = (t_pk - t_rng)*1e9
print bit_ns park_ns
let gl4_parked_mv = gl4_parked*1e3
let io_low_ua = -io_low*1e6
let io_high_ua = -io_high*1e6
print gl_low gh_high gl4_parked_mv io_low_ua io_high_ua
quit
.endc
.end
