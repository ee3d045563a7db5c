comparator_offset  comparator offset and trip drift over temperature
*==============================================================================
* comparator_offset.sp  input-referred offset and its drift, one sample
*==============================================================================
.include ../circuits/comparator.spice

*------------------------------------------------------------------------------
* supplies and bias
*------------------------------------------------------------------------------
vdd1   vdd1   0  {vdd}
vdd4   vdd4   0  {vdd}
iib    vdd1   ib 1u

*------------------------------------------------------------------------------
* latch clock, the inverted 1 MHz clock through a kit buffer
*------------------------------------------------------------------------------
vlat   lats   0  pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
xblat  lats   0 0 vdd4 vdd4 lat   sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* start level and held input, 0.16 V about 0.5 V, through 1 kohm
*------------------------------------------------------------------------------
vsts   vsts   0  0.42
rst    vsts   vstart 1k
vps    ps     0  0.58
vns    ns     0  0.42
rp     ps     inp 1k
rn     ns     inn 1k

*------------------------------------------------------------------------------
* ramp level under search, through 1 kohm
*------------------------------------------------------------------------------
* The level sits 5 mV low for the first decision (lat rising at 0.5 us) and
* steps up before the second one (1.5 us), which is read. The comparator
* therefore comes to the read decision from an untripped one, as in a
* conversion.
vlevel rl     0  0.58
vstep  rs     rl pwl(0 -5m 0.9u -5m 0.95u 0)
rr     rs     ramp 1k

*------------------------------------------------------------------------------
* comparator
*------------------------------------------------------------------------------
xc     vdd1 0 ib inp inn ramp vstart lat out comparator

.control
set num_threads=1
save out

* Binary search on the ramp level, a fixed count of steps each. The window
* at 27 C is +-128 mV about the ideal trip (0.42 V + 0.16 V), then +-16 mV
* about the 27 C trip at the other temperatures, both resolved to 0.031 mV.
* A trip outside its window reads as its edge. Results are carried in
* control variables because each tran makes a new plot.

* Tighten reltol. At the default the preamplifier nodes are solved only to
* about 0.3 mV referred to the input, and the trip then moves by up to
* 0.5 LSB with the time step.
option reltol=1e-4

set ideal = 0.58
set lsb = 1.25e-3
set halfvdd = 0.9

* trip at 27 C
option temp=27
set lo = 0.452
set hi = 0.708
repeat 13
  let mid = ($lo + $hi)/2
  alter vlevel dc = mid
  tran 2n 1.85u 0 5n
  let decided = v(out)[length(v(out)) - 1]
  if decided > $halfvdd
    set hi = $&mid
  else
    set lo = $&mid
  end
end
let trip_27 = ($lo + $hi)/2
set trip27 = $&trip_27

* trip at -40 C
option temp=-40
let lo_40 = $trip27 - 0.016
let hi_40 = $trip27 + 0.016
set lo = $&lo_40
set hi = $&hi_40
repeat 10
  let mid = ($lo + $hi)/2
  alter vlevel dc = mid
  tran 2n 1.85u 0 5n
  let decided = v(out)[length(v(out)) - 1]
  if decided > $halfvdd
    set hi = $&mid
  else
    set lo = $&mid
  end
end
let trip_m40 = ($lo + $hi)/2
set tripm40 = $&trip_m40

* trip at 125 C
option temp=125
let lo_125 = $trip27 - 0.016
let hi_125 = $trip27 + 0.016
set lo = $&lo_125
set hi = $&hi_125
repeat 10
  let mid = ($lo + $hi)/2
  alter vlevel dc = mid
  tran 2n 1.85u 0 5n
  let decided = v(out)[length(v(out)) - 1]
  if decided > $halfvdd
    set hi = $&mid
  else
    set lo = $&mid
  end
end
let trip_125 = ($lo + $hi)/2
set trip125 = $&trip_125

* offset and drift
let offset_lsb = ($trip27 - $ideal)/$lsb
let drift_m40_lsb = ($tripm40 - $trip27)/$lsb
let drift_125_lsb = ($trip125 - $trip27)/$lsb
print offset_lsb drift_m40_lsb drift_125_lsb
.endc
.end
