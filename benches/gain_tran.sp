gain_tran  gain stage, one sample-and-amplify cycle in both ranges
**********************************************************************
* gain_tran.sp  gain stage sample, amplify and hold testbench
**********************************************************************

.include ../circuits/ota_fc.spice
.include ../circuits/gain_stage.spice

.options reltol=1e-4 method=gear

**********************************************************************
* Conversion timing
**********************************************************************
* Cycle 0 starts at t0, after 40 us of idle in which the CMFB refresh
* runs on every pattern. The run ends at cycle 274.

.param t0    = 40u
.param edge  = 5n
.param vh    = {vdd}
.param vcmid = 0.8
.param dwide = 0.17
.param dfa   = 0.17
.param dfb   = 0.16
.csparam t0 = {t0}
.csparam dwide = {dwide}
.csparam dfa = {dfa}
.csparam dfb = {dfb}

* phases, 5 ns edges through 1 kohm
vrst   rst_s   0 pwl(0 {vh} {t0+9u} {vh} {t0+9u+edge} 0)
vrstb  rstb_s  0 pwl(0 0 {t0+9u} 0 {t0+9u+edge} {vh})
vsmpe  smpe_s  0 pwl(0 0 {t0+1u} 0 {t0+1u+edge} {vh} {t0+9u} {vh} {t0+9u+edge} 0)
vsmpeb smpeb_s 0 pwl(0 {vh} {t0+1u} {vh} {t0+1u+edge} 0 {t0+9u} 0 {t0+9u+edge} {vh})
vsmp   smp_s   0 pwl(0 0 {t0+1u} 0 {t0+1u+edge} {vh} {t0+9.5u} {vh} {t0+9.5u+edge} 0)
vsmpb  smpb_s  0 pwl(0 {vh} {t0+1u} {vh} {t0+1u+edge} 0 {t0+9.5u} 0 {t0+9.5u+edge} {vh})
vamp   amp_s   0 pwl(0 0 {t0+10u} 0 {t0+10u+edge} {vh})
vampb  ampb_s  0 pwl(0 {vh} {t0+10u} {vh} {t0+10u+edge} 0)
vcm1   cm1_s   0 pulse(0 {vh} 0  {edge} {edge} {1u-edge} 4u 13)
vcm1b  cm1b_s  0 pulse({vh} 0 0  {edge} {edge} {1u-edge} 4u 13)
vcm2   cm2_s   0 pulse(0 {vh} 2u {edge} {edge} {1u-edge} 4u 12)
vcm2b  cm2b_s  0 pulse({vh} 0 2u {edge} {edge} {1u-edge} 4u 12)
vhi    hi_s    0 {vh}
vlo    lo_s    0 0
rrst   rst_s   rst   1k
rrstb  rstb_s  rstb  1k
rsmpe  smpe_s  smpe  1k
rsmpeb smpeb_s smpeb 1k
rsmp   smp_s   smp   1k
rsmpb  smpb_s  smpb  1k
ramp   amp_s   amp   1k
rampb  ampb_s  ampb  1k
rcm1   cm1_s   cm1   1k
rcm1b  cm1b_s  cm1b  1k
rcm2   cm2_s   cm2   1k
rcm2b  cm2b_s  cm2b  1k
rhi    hi_s    hi    1k
rlo    lo_s    lo    1k

* references, through their source impedance
vvref  vref_s  0 {vref}
rvref  vref_s  vref  1k
vvcm   vcm_s   0 {vref*5/12}
rvcm   vcm_s   vcm   50k

**********************************************************************
* Wide range
**********************************************************************

vddw   vddw    0 {vdd}
iibw   0       ibw   1u
vipw   vipw_s  0 {vcmid+dwide/2}
vinw   vinw_s  0 {vcmid-dwide/2}
ripw   vipw_s  vipw  20k
rinw   vinw_s  vinw  20k
* preb high: no plate precharge, the plates start from the bench sources
xw     vddw 0 ibw vipw vinw vref vcm vopw vonw rst smpe smp smpb amp ampb
+      cm1 cm2 lo hi hi hi hi hi hi hi gain_stage
clpw   vopw    0 50f
clnw   vonw    0 50f

**********************************************************************
* Fine range, centring code 16, two inputs
**********************************************************************

vddfa  vddfa   0 {vdd}
iibfa  0       ibfa  1u
vipa   vipa_s  0 {vcmid+dfa/2}
vina   vina_s  0 {vcmid-dfa/2}
ripa   vipa_s  vipa  20k
rina   vina_s  vina  20k
xfa    vddfa 0 ibfa vipa vina vref vcm vopa vona rst smpe smp smpb amp ampb
+      cm1 cm2 hi lo hi hi hi hi lo hi gain_stage
clpa   vopa    0 50f
clna   vona    0 50f

vddfb  vddfb   0 {vdd}
iibfb  0       ibfb  1u
vipb   vipb_s  0 {vcmid+dfb/2}
vinb   vinb_s  0 {vcmid-dfb/2}
ripb   vipb_s  vipb  20k
rinb   vinb_s  vinb  20k
xfb    vddfb 0 ibfb vipb vinb vref vcm vopb vonb rst smpe smp smpb amp ampb
+      cm1 cm2 hi lo hi hi hi hi lo hi gain_stage
clpb   vopb    0 50f
clnb   vonb    0 50f

**********************************************************************
* Measurements
**********************************************************************

.control
set num_threads=1
option klu
save v(vopw) v(vonw) v(vopa) v(vona) v(vopb) v(vonb) i(vddw) v(xw.cmc) v(xw.sp) v(xw.sn) v(xfa.sp) v(xw.lp) v(vcm)
tran 20n 314u 0 200n

let t17   = t0 + 18u - 20n
let t25   = t0 + 26u - 20n
let tend  = t17 + 256u

let vdw = v(vopw) - v(vonw)
let vda = v(vopa) - v(vona)
let vdb = v(vopb) - v(vonb)
let vcw = (v(vopw) + v(vonw)) / 2
let vca = (v(vopa) + v(vona)) / 2

* held outputs
meas tran w17  find vdw at=$&t17
meas tran w25  find vdw at=$&t25
meas tran wend find vdw at=$&tend
meas tran a17  find vda at=$&t17
meas tran a25  find vda at=$&t25
meas tran aend find vda at=$&tend
meas tran b17  find vdb at=$&t17
meas tran cw17 find vcw at=$&t17
meas tran ca17 find vca at=$&t17
meas tran iw   avg i(vddw) from=$&t0 to=$&tend

* gains and centring term
let gain_wide     = w17 / dwide
let gain_fine     = (a17 - b17) / (dfa - dfb)
let fine_offset_v = gain_fine * dfa - a17

* settling, droop, common mode and current
let settle_wide   = 100 * abs(w17 - w25) / abs(w25)
let settle_fine   = 100 * abs(a17 - a25) / abs(a25)
let settle_err_pct = max(settle_wide, settle_fine)
let droop_wide_mv = 1000 * abs(wend - w17)
let droop_fine_mv = 1000 * abs(aend - a17)
let droop_mv      = max(droop_wide_mv, droop_fine_mv)
let vcm_out       = cw17
let vcm_out_fine  = ca17
let i_gain_ua     = -1e6 * iw

print gain_wide gain_fine fine_offset_v
print settle_wide settle_fine settle_err_pct
print droop_wide_mv droop_fine_mv droop_mv
print vcm_out vcm_out_fine i_gain_ua
print w17 a17 b17
.endc
.end
