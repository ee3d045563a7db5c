cabslopetherm sensor pair and gain stage, fine range, one cycle at 30, 37 and 45 C
*============================================================================
* mismatch.sp  fine-range trim error of sensor pair and gain stage
*============================================================================
.include ../circuits/sensor_core.spice
.include ../circuits/bias_gen.spice
.include ../circuits/gain_stage.spice

.include sample_amplify.inc

* fine range, centring code 16 until the search below sets it
vfine fine_in 0 {vdd}
vctr4 ctr4_in 0 {vdd}
vctr3 ctr3_in 0 0
vctr2 ctr2_in 0 0
vctr1 ctr1_in 0 0
vctr0 ctr0_in 0 0

.control
set num_threads=1
option klu
save v(vop) v(von) v(vdd)

* Transfer constants of the fine range
let centre_step = 0.0252
let fine_slope  = 0.01481
let code_v      = 1.255e-3
let mid_v       = 0.16

* Centring search at 37 C
* Each part is trimmed, so the centring code is chosen for this sample as the
* one trim conversion would: one run at code 16, then the code whose step
* brings the reading nearest code 128. The code wanted is printed before it is
* limited to the 5-bit range, so a sample that cannot be centred shows it.
option temp=37
tran 20n 72u 0 100n uic
let vd = v(vop) - v(von)
meas tran first_37 find vd at=67.9u
meas tran supply find v(vdd) at=67.9u
let centre = floor(16 + (first_37 - mid_v) / centre_step + 0.5)
set centre_wanted = $&centre
if centre < 0
  let centre = 0
end
if centre > 31
  let centre = 31
end
let bit4 = floor(centre / 16)
let rest = centre - 16 * bit4
let bit3 = floor(rest / 8)
let rest = rest - 8 * bit3
let bit2 = floor(rest / 4)
let rest = rest - 4 * bit2
let bit1 = floor(rest / 2)
let bit0 = rest - 2 * bit1
set centre_code = $&centre
alter vctr4 = $&bit4 * $&supply
alter vctr3 = $&bit3 * $&supply
alter vctr2 = $&bit2 * $&supply
alter vctr1 = $&bit1 * $&supply
alter vctr0 = $&bit0 * $&supply

* Held output at the end of cycle 17, at each temperature
option temp=30
tran 20n 72u 0 100n uic
let vd = v(vop) - v(von)
meas tran held_30 find vd at=67.9u
set hold30 = $&held_30
option temp=37
tran 20n 72u 0 100n uic
let vd = v(vop) - v(von)
meas tran held_37 find vd at=67.9u
set hold37 = $&held_37
option temp=45
tran 20n 72u 0 100n uic
let vd = v(vop) - v(von)
meas tran held_45 find vd at=67.9u
set hold45 = $&held_45

* Error after a one-point trim at 37 C, read with the typical fine slope
* Measures of an earlier run are out of view once the next one starts, so
* they are carried in control variables.
let error_30_c = ($hold30 - $hold37) / fine_slope + 7
let error_45_c = ($hold45 - $hold37) / fine_slope - 8
let centre_code = $centre_code
let centre_wanted = $centre_wanted
print centre_code centre_wanted error_30_c error_45_c

* Room left in the fine codes at 30 and 45 C
let code_30 = 128 + ($hold30 - mid_v) / code_v
let code_45 = 128 + ($hold45 - mid_v) / code_v
let room_codes = min(code_30 - 1, 254 - code_45)
print code_30 code_45 room_codes
.endc
.end
