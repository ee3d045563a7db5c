model_comparator  trip error and delay for the channel model
*==============================================================================
* model_comparator.sp  trip level at three held voltages, and the delay
*==============================================================================
* The model command puts the corner's models and the sign-off netlist ahead
* of this body.

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
* Each comparator has its own bias generator on its own reference through
* 100 ohm, as in the channel, so that its bias follows the corner's
* resistors and temperature.
vdd1   vdd1   0  {vdd}
vdd2   vdd2   0  {vdd}
vdd3   vdd3   0  {vdd}
vdd4   vdd4   0  {vdd}
ven    ens    0  {vdd}
ren    ens    en   1k
vr1    vr1s   0  {vref}
vr2    vr2s   0  {vref}
vr3    vr3s   0  {vref}
rr1b   vr1s   vref1 100
rr2b   vr2s   vref2 100
rr3b   vr3s   vref3 100
xb1    vdd1   0 en vref1 ibg1 ibr1 ib1 vcm1 vst1 bias_gen
xb2    vdd2   0 en vref2 ibg2 ibr2 ib2 vcm2 vst2 bias_gen
xb3    vdd3   0 en vref3 ibg3 ibr3 ib3 vcm3 vst3 bias_gen
xlg1   ibg1   ibg1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlg2   ibg2   ibg2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlg3   ibg3   ibg3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlr1   ibr1   ibr1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlr2   ibr2   ibr2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlr3   ibr3   ibr3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

*------------------------------------------------------------------------------
* Latch clock, the inverted 1 MHz clock through a kit buffer
*------------------------------------------------------------------------------
vlat   lats   0  pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
xblat  lats   0 0 vdd4 vdd4 lat   sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* Start level and held inputs through 1 kohm
*------------------------------------------------------------------------------
vsts   vsts   0  0.42
rst    vsts   vstart 1k
vp1    p1s    0  0.525
vn1    n1s    0  0.475
vp2    p2s    0  0.58
vn2    n2s    0  0.42
vp3    p3s    0  0.65
vn3    n3s    0  0.35
rp1    p1s    inp1 1k
rn1    n1s    inn1 1k
rp2    p2s    inp2 1k
rn2    n2s    inn2 1k
rp3    p3s    inp3 1k
rn3    n3s    inn3 1k

*------------------------------------------------------------------------------
* Ramp levels under search, through 1 kohm
*------------------------------------------------------------------------------
* Each level sits 5 mV low for the first decision (0.5 us) and steps up
* before the second one (1.5 us), which is read, so the latch comes to it
* from an untripped decision as in a conversion.
vl1    l1     0  0.47
vl2    l2     0  0.58
vl3    l3     0  0.72
vs1    r1s    l1 pwl(0 -5m 0.9u -5m 0.95u 0)
vs2    r2s    l2 pwl(0 -5m 0.9u -5m 0.95u 0)
vs3    r3s    l3 pwl(0 -5m 0.9u -5m 0.95u 0)
rr1    r1s    ramp1 1k
rr2    r2s    ramp2 1k
rr3    r3s    ramp3 1k

*------------------------------------------------------------------------------
* Comparators
*------------------------------------------------------------------------------
xc1    vdd1 0 ib1 inp1 inn1 ramp1 vstart lat out1 comparator
xc2    vdd2 0 ib2 inp2 inn2 ramp2 vstart lat out2 comparator
xc3    vdd3 0 ib3 inp3 inn3 ramp3 vstart lat out3 comparator

.control
set num_threads=1
option reltol=1e-4
save out1 out2 out3 lat

* Binary search on each ramp level, 12 steps in a window of +-64 mV about
* the ideal trip, to 0.031 mV. Results are carried in control variables
* because each tran makes a new plot.
set halfvdd = 0.9
set lo1 = 0.406
set hi1 = 0.534
set lo2 = 0.516
set hi2 = 0.644
set lo3 = 0.656
set hi3 = 0.784
repeat 12
  let mid1 = ($lo1 + $hi1)/2
  let mid2 = ($lo2 + $hi2)/2
  let mid3 = ($lo3 + $hi3)/2
  alter vl1 dc = mid1
  alter vl2 dc = mid2
  alter vl3 dc = mid3
  set m1 = $&mid1
  set m2 = $&mid2
  set m3 = $&mid3
  tran 2n 1.85u 0 5n
  let end = length(v(out1)) - 1
  if v(out1)[end] > $halfvdd
    set hi1 = $m1
  else
    set lo1 = $m1
  end
  if v(out2)[end] > $halfvdd
    set hi2 = $m2
  else
    set lo2 = $m2
  end
  if v(out3)[end] > $halfvdd
    set hi3 = $m3
  else
    set lo3 = $m3
  end
end
let trip_050_v = ($lo1 + $hi1)/2 - 0.42
let trip_160_v = ($lo2 + $hi2)/2 - 0.42
let trip_300_v = ($lo3 + $hi3)/2 - 0.42
let held_050_v = 0.05
let held_160_v = 0.16
let held_300_v = 0.30
print held_050_v trip_050_v held_160_v trip_160_v held_300_v trip_300_v

* Delay from the latch edge to the output, with each level half a ramp step
* (0.625 mV) above its trip, the mean overdrive of a deciding edge
let over1 = ($lo1 + $hi1)/2 + 0.625m
let over2 = ($lo2 + $hi2)/2 + 0.625m
let over3 = ($lo3 + $hi3)/2 + 0.625m
alter vl1 dc = over1
alter vl2 dc = over2
alter vl3 dc = over3
tran 0.5n 1.95u 0 0.5n
meas tran tlat when v(lat)=$halfvdd rise=2
meas tran tout1 when v(out1)=$halfvdd rise=1 td=1.4u
meas tran tout2 when v(out2)=$halfvdd rise=1 td=1.4u
meas tran tout3 when v(out3)=$halfvdd rise=1 td=1.4u
let delay_ns = 1e9*(max(max(tout1, tout2), tout3) - tlat)
print delay_ns
.endc
.end
