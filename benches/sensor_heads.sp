sensor_heads: sensor pair against the temperature coefficient of the resistor heads
*============================================================================
* sensor_heads.sp  sensor pair against resistor-head coefficients
*============================================================================
* Temperature is swept here, so the corner temperature does not apply.
.include sensor_heads.inc

* head coefficients of the bench-only copy, at tnom 30 C
.param head_tc1 = 0
.param head_tc2 = 0

* supply and enable
Vdd    vdd 0 {vdd}
Ven    en_src 0 {vdd}
Ren    en_src en 1k

* schematic cells and the bench-only copy, side by side
Xkit   vdd 0 en vptat_kit vctat_kit sensor_core_kit
Xheads vdd 0 en vptat vctat sensor_core_heads

* lone 1.06 um segments, kit and copy
Vsk    sk 0 1
Xsk    sk 0 0 sky130_fd_pr__res_high_po_0p35 l=1.06
Vsh    sh 0 1
Xsh    sh 0 0 res_high_po_0p35_heads l=1.06

.control
set num_threads=1

*------------------------------------------------------------------------------
* a, b: kit cells, and the copy with no head coefficient
*------------------------------------------------------------------------------
dc temp -40 125 5

* Points 0, 14 and 33 are -40, 30 and 125 C.
let d = v(vptat_kit) - v(vctat_kit)
let np = length(d)
let t = -40 + 5 * vector(np)
let mt = mean(t)
let stt = mean((t - mt) * (t - mt))
let k = mean((t - mt) * (d - mean(d))) / stt
let res = d - mean(d) - k * (t - mt)
let slope_kit_mv_c = 1000 * k
let residual_kit_pct = 100 * vecmax(abs(res)) / abs(k * (t[np - 1] - t[0]))
let d_kit = d

let d = v(vptat) - v(vctat)
let k = mean((t - mt) * (d - mean(d))) / stt
let res = d - mean(d) - k * (t - mt)
let span = abs(k * (t[np - 1] - t[0]))
let slope_calib_mv_c = 1000 * k
let residual_calib_pct = 100 * vecmax(abs(res)) / span
let calib_residual_diff_pct = residual_calib_pct - residual_kit_pct
let calib_slope_diff_pct = 100 * (slope_calib_mv_c - slope_kit_mv_c) / slope_kit_mv_c
let calib_diff_mv = 1000 * vecmax(abs(d - d_kit))
print slope_kit_mv_c residual_kit_pct slope_calib_mv_c residual_calib_pct
print calib_residual_diff_pct calib_slope_diff_pct calib_diff_mv

let rk = -1 / vsk#branch
let rh = -1 / vsh#branch
let seg_kit_cold_ohm = rk[0]
let seg_kit_ohm = rk[14]
let seg_kit_hot_ohm = rk[np - 1]
let seg_calib_cold_ohm = rh[0]
let seg_calib_ohm = rh[14]
let seg_calib_hot_ohm = rh[np - 1]
let seg_calib_diff_pct = 100 * vecmax(abs(rh - rk) / rk)
print seg_kit_cold_ohm seg_kit_ohm seg_kit_hot_ohm
print seg_calib_cold_ohm seg_calib_ohm seg_calib_hot_ohm seg_calib_diff_pct

*------------------------------------------------------------------------------
* c: draft head coefficients of the kit's own file
*------------------------------------------------------------------------------
alterparam head_tc1 = -4.3e-4
alterparam head_tc2 = 1.2e-5
reset
dc temp -40 125 5

let d = v(vptat) - v(vctat)
let np = length(d)
let t = -40 + 5 * vector(np)
let mt = mean(t)
let stt = mean((t - mt) * (t - mt))
let k = mean((t - mt) * (d - mean(d))) / stt
let res = d - mean(d) - k * (t - mt)
let slope_draft_mv_c = 1000 * k
let residual_draft_pct = 100 * vecmax(abs(res)) / abs(k * (t[np - 1] - t[0]))
print slope_draft_mv_c residual_draft_pct

let rh = -1 / vsh#branch
let seg_draft_cold_ohm = rh[0]
let seg_draft_ohm = rh[14]
let seg_draft_hot_ohm = rh[np - 1]
print seg_draft_cold_ohm seg_draft_ohm seg_draft_hot_ohm

*------------------------------------------------------------------------------
* d: heads that track the body
*------------------------------------------------------------------------------
alterparam head_tc1 = {tc1sky130_fd_pr__res_generic_pobody}
alterparam head_tc2 = {tc2sky130_fd_pr__res_generic_pobody}
reset
dc temp -40 125 5

let d = v(vptat) - v(vctat)
let np = length(d)
let t = -40 + 5 * vector(np)
let mt = mean(t)
let stt = mean((t - mt) * (t - mt))
let k = mean((t - mt) * (d - mean(d))) / stt
let res = d - mean(d) - k * (t - mt)
let slope_body_mv_c = 1000 * k
let residual_body_pct = 100 * vecmax(abs(res)) / abs(k * (t[np - 1] - t[0]))
print slope_body_mv_c residual_body_pct

let rh = -1 / vsh#branch
let seg_body_cold_ohm = rh[0]
let seg_body_ohm = rh[14]
let seg_body_hot_ohm = rh[np - 1]
print seg_body_cold_ohm seg_body_ohm seg_body_hot_ohm
.endc
.end
