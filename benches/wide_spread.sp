cabslopetherm sensor pair and gain stage, wide range, held output at -40 and 125 C
*============================================================================
* wide_spread.sp  untrimmed wide held output of sensor pair and gain stage
*============================================================================
.include ../circuits/sensor_core.spice
.include ../circuits/bias_gen.spice
.include ../circuits/gain_stage.spice

.include sample_amplify.inc

* wide range, no centring
vfine fine_in 0 0
vctr4 ctr4_in 0 0
vctr3 ctr3_in 0 0
vctr2 ctr2_in 0 0
vctr1 ctr1_in 0 0
vctr0 ctr0_in 0 0

.control
set num_threads=1
option klu
save v(vop) v(von)

* Held output at the end of cycle 17, in LSB of the ramp (1.25 mV a cycle)
* Measures of an earlier run are out of view once the next one starts, so
* they are carried in control variables.
option temp=-40
tran 20n 72u 0 100n uic
let vd = v(vop) - v(von)
meas tran held_m40 find vd at=67.9u
set hold_m40 = $&held_m40
option temp=125
tran 20n 72u 0 100n uic
let vd = v(vop) - v(von)
meas tran held_125 find vd at=67.9u
set hold_125 = $&held_125

let held_m40_lsb = $hold_m40 / 1.25e-3
let held_125_lsb = $hold_125 / 1.25e-3
print held_m40_lsb held_125_lsb
.endc
.end
