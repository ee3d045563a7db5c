sensor_supply: sensor pair against the supply, 1.7 to 1.9 V at -40, 37 and 125 C
*============================================================================
* sensor_supply.sp  sensor pair against the supply
*============================================================================
* The corner fixes {vdd}, so the control section sets the supply and enable
* sources itself, and the temperature as well.
.include ../circuits/sensor_core.spice
.include ../circuits/ptat_cell.spice
.include ../circuits/ctat_cell.spice

* supply and enable
Vdd   vdd 0 {vdd}
Ven   en_src 0 {vdd}
Ren   en_src en 1k

Xdut  vdd 0 en vptat vctat sensor_core

.control
set num_threads=1

*------------------------------------------------------------------------------
* slope at 1.8 V, -40 to 125 C
*------------------------------------------------------------------------------
alter vdd dc = 1.8
alter ven dc = 1.8
dc temp -40 125 5
let d = v(vptat) - v(vctat)
let np = length(d)
let t = -40 + 5 * vector(np)
let mt = mean(t)
let k = mean((t - mt) * (d - mean(d))) / mean((t - mt) * (t - mt))
let slope_mv_c = 1000 * k
set slope = $&slope_mv_c

*------------------------------------------------------------------------------
* vptat - vctat at three supplies and three temperatures
*------------------------------------------------------------------------------
* Each value is kept in a control variable, because the vectors of one
* operating point are out of view once the next one runs.
option temp = -40
foreach supply 17 18 19
  let vs = $supply / 10
  alter vdd dc = $&vs
  alter ven dc = $&vs
  op
  let dv = v(vptat) - v(vctat)
  set dm40_$supply = $&dv
end

option temp = 37
foreach supply 17 18 19
  let vs = $supply / 10
  alter vdd dc = $&vs
  alter ven dc = $&vs
  op
  let dv = v(vptat) - v(vctat)
  set d37_$supply = $&dv
end

option temp = 125
foreach supply 17 18 19
  let vs = $supply / 10
  alter vdd dc = $&vs
  alter ven dc = $&vs
  op
  let dv = v(vptat) - v(vctat)
  set d125_$supply = $&dv
end

* shift from the 1.8 V value, in mV and in C at the slope above
let slope_mv_c = $slope
let d_m40_mv = 1000 * $dm40_18
let d_37_mv = 1000 * $d37_18
let d_125_mv = 1000 * $d125_18
let shift_m40_mv = 1000 * max(abs($dm40_17 - $dm40_18), abs($dm40_19 - $dm40_18))
let shift_37_mv = 1000 * max(abs($d37_17 - $d37_18), abs($d37_19 - $d37_18))
let shift_125_mv = 1000 * max(abs($d125_17 - $d125_18), abs($d125_19 - $d125_18))
let shift_m40_c = shift_m40_mv / slope_mv_c
let shift_37_c = shift_37_mv / slope_mv_c
let shift_125_c = shift_125_mv / slope_mv_c
let shift_c = max(max(shift_m40_c, shift_37_c), shift_125_c)
print slope_mv_c d_m40_mv d_37_mv d_125_mv
print shift_m40_mv shift_37_mv shift_125_mv
print shift_m40_c shift_37_c shift_125_c shift_c
.endc
.end
