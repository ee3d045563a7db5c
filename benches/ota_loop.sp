ota_loop  gain-stage differential and common-mode loop gain at the amplify phase
**********************************************************************
* ota_loop.sp  gain stage loop gain from the transient op
**********************************************************************

.include ../circuits/ota_fc.spice
.include ../circuits/gain_stage.spice

.options reltol=1e-4 method=gear

**********************************************************************
* Conversion timing
**********************************************************************
* The transient copies run one sample-and-amplify cycle to cycle 17.
* Their summing-node, plate, CMFB and output voltages then set the DC
* sources of the AC copies, whose loops are closed at DC by huge
* inductors and broken at the OTA inputs (differential loop) and at the
* CMFB gate (common-mode loop).
* The inductors stay small during the transient, which they would
* otherwise stall, and are raised before the AC runs. A noiseless 10 kohm
* resistor in series with each damps the ring of the small inductor with
* the summing-node capacitance (critical near 0.8 kohm), which otherwise
* sets the time step of the whole transient (71 s against 11 s of one core
* at tt, -40 C); it carries only leakage at DC and is nothing beside the
* raised inductor's reactance in the AC runs.

.param t0    = 40u
.param edge  = 5n
.param vh    = {vdd}
.param vcmid = 0.8
.param dwide = 0.30
.param dfine = 0.181
.param lbig  = 1u
.csparam t0 = {t0}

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

vvdd   vdd     0 {vdd}
vvref  vref_s  0 {vref}
rvref  vref_s  vref  1k
vvcm   vcm_s   0 {vref*5/12}
rvcm   vcm_s   vcm   50k

vinp   vinp_s  0 {vcmid+dwide/2}
vinn   vinn_s  0 {vcmid-dwide/2}
rinp   vinp_s  vinp  20k
rinn   vinn_s  vinn  20k
vfinp  vfinp_s 0 {vcmid+dfine/2}
vfinn  vfinn_s 0 {vcmid-dfine/2}
rfinp  vfinp_s vfinp 20k
rfinn  vfinn_s vfinn 20k

**********************************************************************
* Transient copies
**********************************************************************

iibtw  0 ibtw 1u
* preb high: no plate precharge, the plates start from the bench sources
xtw    vdd 0 ibtw vinp vinn vref vcm voptw vontw rst smpe smp smpb amp ampb
+      cm1 cm2 lo hi hi hi hi hi hi hi gain_stage
cloptw voptw 0 50f
clontw vontw 0 50f

iibtf  0 ibtf 1u
xtf    vdd 0 ibtf vfinp vfinn vref vcm voptf vontf rst smpe smp smpb amp ampb
+      cm1 cm2 hi lo hi hi hi hi lo hi gain_stage
cloptf voptf 0 50f
clontf vontf 0 50f

**********************************************************************
* AC copy, wide range
**********************************************************************

iibaw  0 ibaw 1u
xnaw   vdd 0 ibaw vinp vinn vref vcm vopaw vonaw lo lo lo hi hi lo lo lo lo hi
+      hi hi hi hi hi spaw snaw cmcaw lpaw lnaw hi gain_network
xoaw   vdd 0 ibaw gnaw gpaw vopaw vonaw cgaw ota_fc
cloaw  vopaw 0 50f
clnaw  vonaw 0 50f
vjpaw  gpaw  spaw  dc 0 ac 0
vjnaw  gnaw  snaw  dc 0 ac 0
vjcaw  cgaw  cmcaw dc 0 ac 0
ijpaw  0     spaw  dc 0 ac 0
ijnaw  0     snaw  dc 0 ac 0
ijcaw  0     cmcaw dc 0 ac 0
* DC closure
vhpaw  hpaw  vopaw 0
rdpaw  hpaw  dpaw  10k noisy=0
lhpaw  dpaw  spaw {lbig}
vhnaw  hnaw  vonaw 0
rdnaw  hnaw  dnaw  10k noisy=0
lhnaw  dnaw  snaw {lbig}
vhcaw  hcaw  vopaw 0
rdcaw  hcaw  dcaw  10k noisy=0
lhcaw  dcaw  cmcaw {lbig}
vhlaw  hlaw  0     0
rdlaw  hlaw  dlaw  10k noisy=0
lhlaw  dlaw  lpaw {lbig}

**********************************************************************
* AC copy, fine range, code 16
**********************************************************************

iibaf  0 ibaf 1u
xnaf   vdd 0 ibaf vfinp vfinn vref vcm vopaf vonaf lo lo lo hi hi lo lo lo hi lo
+      hi hi hi hi lo spaf snaf cmcaf lpaf lnaf hi gain_network
xoaf   vdd 0 ibaf gnaf gpaf vopaf vonaf cgaf ota_fc
cloaf  vopaf 0 50f
clnaf  vonaf 0 50f
vjpaf  gpaf  spaf  dc 0 ac 0
vjnaf  gnaf  snaf  dc 0 ac 0
vjcaf  cgaf  cmcaf dc 0 ac 0
ijpaf  0     spaf  dc 0 ac 0
ijnaf  0     snaf  dc 0 ac 0
ijcaf  0     cmcaf dc 0 ac 0
vhpaf  hpaf  vopaf 0
rdpaf  hpaf  dpaf  10k noisy=0
lhpaf  dpaf  spaf {lbig}
vhnaf  hnaf  vonaf 0
rdnaf  hnaf  dnaf  10k noisy=0
lhnaf  dnaf  snaf {lbig}
vhcaf  hcaf  vopaf 0
rdcaf  hcaf  dcaf  10k noisy=0
lhcaf  dcaf  cmcaf {lbig}
vhlaf  hlaf  0     0
rdlaf  hlaf  dlaf  10k noisy=0
lhlaf  dlaf  lpaf {lbig}

**********************************************************************
* Analysis
**********************************************************************

.control
set num_threads=1
save v(voptw) v(vontw) v(xtw.sp) v(xtw.sn) v(xtw.cmc) v(xtw.lp) v(voptf) v(vontf) v(xtf.sp) v(xtf.sn) v(xtf.cmc) v(xtf.lp)
save v(vopaw) v(vonaw) v(spaw) v(snaw) v(gpaw) v(gnaw) v(cmcaw) v(cgaw)
save v(vopaf) v(vonaf) v(spaf) v(snaf) v(gpaf) v(gnaf) v(cmcaf) v(cgaf)
save i(vjpaw) i(vjnaw) i(vjcaw) i(vjpaf) i(vjnaf) i(vjcaf)
let t17 = t0 + 18u - 20n
tran 20n $&t17 0 200n

* transient operating point at cycle 17
meas tran opw  find v(voptw)   at=$&t17
meas tran onw  find v(vontw)   at=$&t17
meas tran spw  find v(xtw.sp)  at=$&t17
meas tran snw  find v(xtw.sn)  at=$&t17
meas tran cmw  find v(xtw.cmc) at=$&t17
meas tran lpw  find v(xtw.lp)  at=$&t17
meas tran opf  find v(voptf)   at=$&t17
meas tran onf  find v(vontf)   at=$&t17
meas tran spf  find v(xtf.sp)  at=$&t17
meas tran snf  find v(xtf.sn)  at=$&t17
meas tran cmf  find v(xtf.cmc) at=$&t17
meas tran lpf  find v(xtf.lp)  at=$&t17

* closure sources from the transient
set opw = $&opw
set onw = $&onw
set spw = $&spw
set snw = $&snw
set cmw = $&cmw
set lpw = $&lpw
set opf = $&opf
set onf = $&onf
set spf = $&spf
set snf = $&snf
set cmf = $&cmf
set lpf = $&lpf
let ev = $spw - $opw
alter vhpaw dc = $&ev
let ev = $snw - $onw
alter vhnaw dc = $&ev
let ev = $cmw - $opw
alter vhcaw dc = $&ev
alter vhlaw dc = $lpw
let ev = $spf - $opf
alter vhpaf dc = $&ev
let ev = $snf - $onf
alter vhnaf dc = $&ev
let ev = $cmf - $opf
alter vhcaf dc = $&ev
alter vhlaf dc = $lpf

alter lhpaw = 1e15
alter lhnaw = 1e15
alter lhcaw = 1e15
alter lhlaw = 1e15
alter lhpaf = 1e15
alter lhnaf = 1e15
alter lhcaf = 1e15
alter lhlaf = 1e15

* operating point check
op
let errw = max(max(abs(v(vopaw) - $opw), abs(v(vonaw) - $onw)), max(abs(v(spaw) - $spw), abs(v(snaw) - $snw)))
let errf = max(max(abs(v(vopaf) - $opf), abs(v(vonaf) - $onf)), max(abs(v(spaf) - $spf), abs(v(snaf) - $snf)))
let op_err_mv = 1000 * max(errw, errf)
let cmc_err_mv = 1000 * max(abs(v(cmcaw) - $cmw), abs(v(cmcaf) - $cmf))
print op_err_mv cmc_err_mv

* Loop gain by double injection
* Both sides of each break are capacitive and of the same order (the CMFB
* gate against the CMFB capacitors, the OTA inputs against the summing
* nodes), so a series voltage alone overstates the margin. A series voltage
* gives Tv = -vy/vx, a shunt current at the same point Ti = -iy/ix, and the
* loop gain is (Tv Ti - 1)/(Tv + Ti + 2). ix flows through the break's
* source into the OTA side and iy from the network into the break, so a
* unit injection gives iy = ix - 1.

* differential loop, voltage
alter vjpaw ac = 0.5
alter vjnaw ac = -0.5
alter vjpaf ac = 0.5
alter vjnaf ac = -0.5
ac dec 20 0.1 1g
let tvw = -(v(spaw) - v(snaw)) / (v(gpaw) - v(gnaw))
let tvf = -(v(spaf) - v(snaf)) / (v(gpaf) - v(gnaf))
let aw = db((v(vopaw) - v(vonaw)) / (v(gpaw) - v(gnaw)))
let af = db((v(vopaf) - v(vonaf)) / (v(gpaf) - v(gnaf)))
let dc_gain_wide_db = aw[0]
let dc_gain_fine_db = af[0]
let dc_gain_db  = min(dc_gain_wide_db, dc_gain_fine_db)
print dc_gain_wide_db dc_gain_fine_db dc_gain_db
set dplot = $curplot

* differential loop, current
alter vjpaw ac = 0
alter vjnaw ac = 0
alter vjpaf ac = 0
alter vjnaf ac = 0
alter ijpaw ac = 0.5
alter ijnaw ac = -0.5
alter ijpaf ac = 0.5
alter ijnaf ac = -0.5
ac dec 20 0.1 1g
let ixw = i(vjnaw) - i(vjpaw)
let ixf = i(vjnaf) - i(vjpaf)
let tiw = (1 - ixw) / ixw
let tif = (1 - ixf) / ixf
let tw = ({$dplot}.tvw * tiw - 1) / ({$dplot}.tvw + tiw + 2)
let tf = ({$dplot}.tvf * tif - 1) / ({$dplot}.tvf + tif + 2)
let twdb = db(tw)
let tfdb = db(tf)
let twph = 180 / pi * cph(tw)
let tfph = 180 / pi * cph(tf)
meas ac fuw  when twdb=0 fall=1
meas ac phw  find twph at=fuw
meas ac fuf  when tfdb=0 fall=1
meas ac phf  find tfph at=fuf
let pm_wide_deg = 180 + phw
let pm_fine_deg = 180 + phf
let pm_deg      = min(pm_wide_deg, pm_fine_deg)
let ugf_wide_mhz = fuw / 1e6
let ugf_fine_mhz = fuf / 1e6
print pm_wide_deg pm_fine_deg pm_deg ugf_wide_mhz ugf_fine_mhz

* common-mode loop, voltage
alter ijpaw ac = 0
alter ijnaw ac = 0
alter ijpaf ac = 0
alter ijnaf ac = 0
alter vjcaw ac = 1
alter vjcaf ac = 1
ac dec 20 0.1 1g
let tvw = -v(cmcaw) / v(cgaw)
let tvf = -v(cmcaf) / v(cgaf)
set cplot = $curplot

* common-mode loop, current
alter vjcaw ac = 0
alter vjcaf ac = 0
alter ijcaw ac = 1
alter ijcaf ac = 1
ac dec 20 0.1 1g
let ixw = -i(vjcaw)
let ixf = -i(vjcaf)
let tiw = (1 - ixw) / ixw
let tif = (1 - ixf) / ixf
let cw = ({$cplot}.tvw * tiw - 1) / ({$cplot}.tvw + tiw + 2)
let cf = ({$cplot}.tvf * tif - 1) / ({$cplot}.tvf + tif + 2)
let cwdb = db(cw)
let cfdb = db(cf)
let cwph = 180 / pi * cph(cw)
let cfph = 180 / pi * cph(cf)
meas ac fcw  when cwdb=0 fall=1
meas ac pcw  find cwph at=fcw
meas ac fcf  when cfdb=0 fall=1
meas ac pcf  find cfph at=fcf
let cmfb_pm_wide_deg = 180 + pcw
let cmfb_pm_fine_deg = 180 + pcf
let cmfb_pm_deg = min(cmfb_pm_wide_deg, cmfb_pm_fine_deg)
let cmfb_ugf_wide_mhz = fcw / 1e6
let cmfb_ugf_fine_mhz = fcf / 1e6

print cmfb_pm_wide_deg cmfb_pm_fine_deg cmfb_pm_deg cmfb_ugf_wide_mhz cmfb_ugf_fine_mhz
echo transient op $opw $onw $opf $onf $cmw $cmf
.endc
.end
