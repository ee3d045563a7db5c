sensor_dc_tc2zero: sensor pair over temperature with poly tc2 at zero
*============================================================================
* sensor_dc_tc2zero.sp  sensor pair with poly tc2 at zero
*============================================================================
* Temperature is swept here, so the corner temperature does not apply.
.include ../circuits/sensor_core.spice
.include ../circuits/ptat_cell.spice
.include ../circuits/ctat_cell.spice

* Every poly resistor loses its quadratic coefficient here. These lines follow the
* models, so they override the kit values, and the probes below print the result.
.param tc2sky130_fd_pr__res_generic_pobody = 0
.param tc2rsgpu = 0

* supply and enable
Vdd   vdd 0 {vdd}
Ven   en_src 0 {vdd}
Ren   en_src en 1k

Xdut  vdd 0 en vptat vctat sensor_core

* resistor probes for the quadratic coefficient
Vph   ph 0 1
Vpg   pg 0 1
Xrph  ph 0 0 sky130_fd_pr__res_high_po_0p35 l=100
Xrpg  pg 0 sky130_fd_pr__res_generic_po w=1 l=100

.control
set num_threads=1

* temperature sweep, 5 C steps
dc temp -40 125 5

* supply current at 27 C, between the 25 and 30 C points
let i_sensor_ua = -1e6 * (0.6 * i(vdd)[13] + 0.4 * i(vdd)[14])
print i_sensor_ua

* difference of the outputs
let d = v(vptat) - v(vctat)
let np = length(d)
let t = -40 + 5 * vector(np)

* least-squares line
let mt = mean(t)
let md = mean(d)
let k = mean((t - mt) * (d - md)) / mean((t - mt) * (t - mt))
let res = d - md - k * (t - mt)
let span = k * (t[np - 1] - t[0])
let slope_mv_c = 1000 * k
let residual_pct = 100 * vecmax(abs(res)) / abs(span)
let zero_c = mt - md / k
print slope_mv_c residual_pct zero_c

* output ranges
let vptat_min = vecmin(v(vptat))
let vptat_max = vecmax(v(vptat))
let vctat_min = vecmin(v(vctat))
let vctat_max = vecmax(v(vctat))
print vptat_min vptat_max vctat_min vctat_max

* quadratic coefficient of the probes, from -40, 40 and 120 C
let rh = -1 / vph#branch
let rg = -1 / vpg#branch
let tc2_high = (rh[0] + rh[32] - 2 * rh[16]) / (2 * 6400 * rh[16])
let tc2_generic = (rg[0] + rg[32] - 2 * rg[16]) / (2 * 6400 * rg[16])
print tc2_high tc2_generic
.endc
.end
