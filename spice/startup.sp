* startup: start-up of the beta multiplier in bmref. Hand-written.
*
* While VBN (MN1's gate) is below the sensor's threshold, the weak pull-up MPU holds node S high and
* the injector MINJ, a source follower from VDD, drives VBN up: MN1 and MN2 conduct, MN2 pulls VBP
* down and MP2 takes over feeding MN1. Once VBN passes the sensor's threshold (set by MSN against
* MPU, and below VBN's operating point) the sensor MSN pulls S to VSS, and MINJ's gate sits at VSS
* with its source at VBN: VGS = -VBN, fully off. The startup bench shows it: at the end of its runs
* the injector carries under 1e-9 of I_REF at tt, ss_cold and ff_hot (schematic).
* Its peak is 2.4-4.0 x the final I_REF (startup bench, all three corners), under the architecture's
* budget of 10 x: S falls as VBN rises, so the injector weakens as the loop takes over. Both
* start-up rows hold regardless; see docs/review.md.
* In power-down MPU is off (gate PD) and MSP holds S at VSS, so nothing here conducts.
* VBP and PDB are not used by this sensor; they stay ports so that the block can watch or gate the
* PMOS side too without a change at the level above.
.subckt startup VDD VSS VBP VBN PD PDB
* Pull-up: enabled only when PD = 0. W/L = 0.15/10, the kit's least W at its greatest L, so that
* the static sensor current once S is pulled low is small against its 0.2 uA budget (not measured
* on its own; the supply bench's idd_ua includes it), while it still charges S (a few fF) fast.
Xmpu S PD VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ weak, long pull-up, off in PD; least W, greatest L for least current
* Sensor: W/L = 1, far stronger than MPU at VBN's operating point, so S falls close to VSS and
* the injector's gate with it.
Xmsn S VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 $ pulls S low once the loop holds; W/L 1 far stronger than MPU
* S park: holds the injector's gate at VSS in power-down; minimum L leaks least when off.
Xmsp S PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ injector off in PD; min size, min L leaks least
* Injector: a source follower from VDD into VBN while S is high; minimum L for the least off-state
* leakage in PD (the pd bench prints its channel current as c_minj_na).
Xminj VDD S VBN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ injects into VBN until the loop holds; min size, min L leaks least in PD
.ends startup
