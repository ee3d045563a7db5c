comparator_trip  comparator trip error at three held voltages
*==============================================================================
* comparator_trip.sp  trip error and its linearity against the held voltage
*==============================================================================
.include ../circuits/comparator.spice

.param span = 2.5m
.param tslow = 100u

*------------------------------------------------------------------------------
* supplies and bias
*------------------------------------------------------------------------------
vdd1   vdd1   0  {vdd}
vdd2   vdd2   0  {vdd}
vdd3   vdd3   0  {vdd}
vdd4   vdd4   0  {vdd}
iib1   vdd1   ib1 1u
iib2   vdd2   ib2 1u
iib3   vdd3   ib3 1u

*------------------------------------------------------------------------------
* latch clock, the inverted 1 MHz clock through a kit buffer
*------------------------------------------------------------------------------
vlat   lats   0  pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
xblat  lats   0 0 vdd4 vdd4 lat   sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* start level and held inputs through 1 kohm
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
* ramps, a fast approach then a slow pass through the trip, through 1 kohm
*------------------------------------------------------------------------------
vr1    r1s    0  pwl(0 0.42 5u 0.42 10u {0.42 + 0.05 - span} {10u + tslow} {0.42 + 0.05 + span})
vr2    r2s    0  pwl(0 0.42 5u 0.42 10u {0.42 + 0.16 - span} {10u + tslow} {0.42 + 0.16 + span})
vr3    r3s    0  pwl(0 0.42 5u 0.42 10u {0.42 + 0.30 - span} {10u + tslow} {0.42 + 0.30 + span})
rr1    r1s    ramp1 1k
rr2    r2s    ramp2 1k
rr3    r3s    ramp3 1k

*------------------------------------------------------------------------------
* comparators
*------------------------------------------------------------------------------
xc1    vdd1 0 ib1 inp1 inn1 ramp1 vstart lat out1 comparator
xc2    vdd2 0 ib2 inp2 inn2 ramp2 vstart lat out2 comparator
xc3    vdd3 0 ib3 inp3 inn3 ramp3 vstart lat out3 comparator

.control
set num_threads=1
option klu
save ramp1 ramp2 ramp3 vstart inp1 inn1 inp2 inn2 inp3 inn3 out1 out2 out3 i(vdd2)
* The run stops at the first instant after 5 us at which all three outputs
* are high, which is at or after each comparator's first decision with out
* high, the only decision read below; the 115 us window still bounds a
* comparator that never trips, whose measure then fails. The held inputs,
* the start level and the current are read before the trips.
stop when time > 5u when v(out1) > 0.9 when v(out2) > 0.9 when v(out3) > 0.9
tran 10n 115u 0 2n

* first decision with out high, taken back to its rising lat edge
let half = 0.9
meas tran tout1 when v(out1)=$&half rise=1 td=2u
meas tran tout2 when v(out2)=$&half rise=1 td=2u
meas tran tout3 when v(out3)=$&half rise=1 td=2u
let td1 = 0.5e-6 + 1e-6*floor((tout1 - 0.5e-6)/1e-6)
let td2 = 0.5e-6 + 1e-6*floor((tout2 - 0.5e-6)/1e-6)
let td3 = 0.5e-6 + 1e-6*floor((tout3 - 0.5e-6)/1e-6)
meas tran vr1 find v(ramp1) at=$&td1
meas tran vr2 find v(ramp2) at=$&td2
meas tran vr3 find v(ramp3) at=$&td3
meas tran vs find v(vstart) at=9u
meas tran vp1 find v(inp1) at=9u
meas tran vn1 find v(inn1) at=9u
let vd1 = vp1 - vn1
meas tran vp2 find v(inp2) at=9u
meas tran vn2 find v(inn2) at=9u
let vd2 = vp2 - vn2
meas tran vp3 find v(inp3) at=9u
meas tran vn3 find v(inn3) at=9u
let vd3 = vp3 - vn3
let trip_err_050_mv = 1e3*(vr1 - vs - vd1)
let trip_err_160_mv = 1e3*(vr2 - vs - vd2)
let trip_err_300_mv = 1e3*(vr3 - vs - vd3)

* middle error against the line through the outer two
let line_160 = trip_err_050_mv + (trip_err_300_mv - trip_err_050_mv)*(vd2 - vd1)/(vd3 - vd1)
let trip_lin_mv = abs(trip_err_160_mv - line_160)

meas tran icomp avg i(vdd2) from=10u to=30u
let i_comp_ua = -1e6*icomp
print trip_err_050_mv trip_err_160_mv trip_err_300_mv trip_lin_mv i_comp_ua
.endc
.end
