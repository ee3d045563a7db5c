model_gain  gain stage lines for the channel model
*==============================================================================
* model_gain.sp  held outputs for two inputs in each range
*==============================================================================
* The model command puts the corner's models, the sign-off netlist and
* .param centre (the fine centring code) ahead of this body.

.options reltol=1e-4 method=gear

*------------------------------------------------------------------------------
* Conversion timing
*------------------------------------------------------------------------------
* Cycle 0 starts at t0, after 40 us of idle in which the CMFB refresh runs
* on every pattern. The held outputs are read as the ramp would start (end
* of cycle 17) and eight cycles later.
.param t0    = 40u
.param edge  = 5n
.param vh    = {vdd}
.param vcmid = 0.8
.param dwa   = 0.30
.param dwb   = 0.06
.param dfa   = 0.19
.param dfb   = 0.16
.param c4    = {floor(centre/16)}
.param c3    = {floor(centre/8) - 2*floor(centre/16)}
.param c2    = {floor(centre/4) - 2*floor(centre/8)}
.param c1    = {floor(centre/2) - 2*floor(centre/4)}
.param c0    = {centre - 2*floor(centre/2)}
.csparam t0  = {t0}
.csparam dwa = {dwa}
.csparam dwb = {dwb}
.csparam dfa = {dfa}
.csparam dfb = {dfb}
.csparam centre = {centre}

*------------------------------------------------------------------------------
* Phases, 5 ns edges through 1 kohm
*------------------------------------------------------------------------------
vrst   rst_s   0 pwl(0 {vh} {t0+9u} {vh} {t0+9u+edge} 0)
vsmpe  smpe_s  0 pwl(0 0 {t0+1u} 0 {t0+1u+edge} {vh} {t0+9u} {vh} {t0+9u+edge} 0)
vsmp   smp_s   0 pwl(0 0 {t0+1u} 0 {t0+1u+edge} {vh} {t0+9.5u} {vh} {t0+9.5u+edge} 0)
vsmpb  smpb_s  0 pwl(0 {vh} {t0+1u} {vh} {t0+1u+edge} 0 {t0+9.5u} 0 {t0+9.5u+edge} {vh})
vamp   amp_s   0 pwl(0 0 {t0+10u} 0 {t0+10u+edge} {vh})
vampb  ampb_s  0 pwl(0 {vh} {t0+10u} {vh} {t0+10u+edge} 0)
vcm1   cm1_s   0 pulse(0 {vh} 0  {edge} {edge} {1u-edge} 4u 13)
vcm2   cm2_s   0 pulse(0 {vh} 2u {edge} {edge} {1u-edge} 4u 12)
vhi    hi_s    0 {vh}
vlo    lo_s    0 0
vc4b   c4b_s   0 {vh*(1 - c4)}
vc3b   c3b_s   0 {vh*(1 - c3)}
vc2b   c2b_s   0 {vh*(1 - c2)}
vc1b   c1b_s   0 {vh*(1 - c1)}
vc0b   c0b_s   0 {vh*(1 - c0)}
rrst   rst_s   rst 1k
rsmpe  smpe_s  smpe  1k
rsmp   smp_s   smp   1k
rsmpb  smpb_s  smpb  1k
ramp   amp_s   amp   1k
rampb  ampb_s  ampb  1k
rcm1   cm1_s   cm1   1k
rcm2   cm2_s   cm2   1k
rhi    hi_s    hi    1k
rlo    lo_s    lo    1k
rc4b   c4b_s   c4b   1k
rc3b   c3b_s   c3b   1k
rc2b   c2b_s   c2b   1k
rc1b   c1b_s   c1b   1k
rc0b   c0b_s   c0b   1k

*------------------------------------------------------------------------------
* Enable
*------------------------------------------------------------------------------
ven    en_s    0 pwl(0 0 10u {vdd})
ren    en_s    en    1k

*------------------------------------------------------------------------------
* Wide range, two inputs
*------------------------------------------------------------------------------
* Each stage has its own bias generator on its own reference, through 100 ohm
* as in the channel. The generator's divider current drops about 1 mV there,
* which moves the fine centring charge by 1.2 mV of held output.
* preb high: no plate precharge, the plates start from the bench sources
vddwa  vddwa   0 pwl(0 0 10u {vdd})
vrwa   vrwa_s  0 pwl(0 0 10u {vref})
rrwa   vrwa_s  vrefwa 100
xbwa   vddwa   0 en vrefwa ibwa ibrwa ibcwa vcmwa vstwa bias_gen
xlrwa  ibrwa   ibrwa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcwa  ibcwa   ibcwa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vipwa  vipwa_s 0 {vcmid+dwa/2}
vinwa  vinwa_s 0 {vcmid-dwa/2}
ripwa  vipwa_s vipwa 20k
rinwa  vinwa_s vinwa 20k
xwa    vddwa 0 ibwa vipwa vinwa vrefwa vcmwa vopwa vonwa rst smpe smp smpb amp ampb
+      cm1 cm2 lo hi hi hi hi hi hi hi gain_stage
clpwa  vopwa   0 70f
clnwa  vonwa   0 70f

vddwb  vddwb   0 pwl(0 0 10u {vdd})
vrwb   vrwb_s  0 pwl(0 0 10u {vref})
rrwb   vrwb_s  vrefwb 100
xbwb   vddwb   0 en vrefwb ibwb ibrwb ibcwb vcmwb vstwb bias_gen
xlrwb  ibrwb   ibrwb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcwb  ibcwb   ibcwb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vipwb  vipwb_s 0 {vcmid+dwb/2}
vinwb  vinwb_s 0 {vcmid-dwb/2}
ripwb  vipwb_s vipwb 20k
rinwb  vinwb_s vinwb 20k
xwb    vddwb 0 ibwb vipwb vinwb vrefwb vcmwb vopwb vonwb rst smpe smp smpb amp ampb
+      cm1 cm2 lo hi hi hi hi hi hi hi gain_stage
clpwb  vopwb   0 70f
clnwb  vonwb   0 70f

*------------------------------------------------------------------------------
* Fine range at the centring code, two inputs
*------------------------------------------------------------------------------
vddfa  vddfa   0 pwl(0 0 10u {vdd})
vrfa   vrfa_s  0 pwl(0 0 10u {vref})
rrfa   vrfa_s  vreffa 100
xbfa   vddfa   0 en vreffa ibfa ibrfa ibcfa vcmfa vstfa bias_gen
xlrfa  ibrfa   ibrfa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcfa  ibcfa   ibcfa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vipfa  vipfa_s 0 {vcmid+dfa/2}
vinfa  vinfa_s 0 {vcmid-dfa/2}
ripfa  vipfa_s vipfa 20k
rinfa  vinfa_s vinfa 20k
xfa    vddfa 0 ibfa vipfa vinfa vreffa vcmfa vopfa vonfa rst smpe smp smpb amp ampb
+      cm1 cm2 hi lo c0b c1b c2b c3b c4b hi gain_stage
clpfa  vopfa   0 70f
clnfa  vonfa   0 70f

vddfb  vddfb   0 pwl(0 0 10u {vdd})
vrfb   vrfb_s  0 pwl(0 0 10u {vref})
rrfb   vrfb_s  vreffb 100
xbfb   vddfb   0 en vreffb ibfb ibrfb ibcfb vcmfb vstfb bias_gen
xlrfb  ibrfb   ibrfb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcfb  ibcfb   ibcfb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vipfb  vipfb_s 0 {vcmid+dfb/2}
vinfb  vinfb_s 0 {vcmid-dfb/2}
ripfb  vipfb_s vipfb 20k
rinfb  vinfb_s vinfb 20k
xfb    vddfb 0 ibfb vipfb vinfb vreffb vcmfb vopfb vonfb rst smpe smp smpb amp ampb
+      cm1 cm2 hi lo c0b c1b c2b c3b c4b hi gain_stage
clpfb  vopfb   0 70f
clnfb  vonfb   0 70f

.control
set num_threads=1
option klu
save v(vopwa) v(vonwa) v(vopwb) v(vonwb) v(vopfa) v(vonfa) v(vopfb) v(vonfb)
tran 20n 67u 0 200n

let t17 = t0 + 18u - 20n
let t25 = t0 + 26u - 20n
let wa = v(vopwa) - v(vonwa)
let wb = v(vopwb) - v(vonwb)
let fa = v(vopfa) - v(vonfa)
let fb = v(vopfb) - v(vonfb)
meas tran wa17 find wa at=$&t17
meas tran wa25 find wa at=$&t25
meas tran wb17 find wb at=$&t17
meas tran wb25 find wb at=$&t25
meas tran fa17 find fa at=$&t17
meas tran fa25 find fa at=$&t25
meas tran fb17 find fb at=$&t17
meas tran fb25 find fb at=$&t25
let input_wa = dwa
let input_wb = dwb
let input_fa = dfa
let input_fb = dfb
let centre_code = centre
print centre_code input_wa input_wb input_fa input_fb
print wa17 wa25 wb17 wb25 fa17 fa25 fb17 fb25
.endc
.end
