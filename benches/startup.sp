startup: start-up of the sensor cells, the bias generator, the gain-stage bias and the ramp reference
*============================================================================
* startup.sp  start-up of the self-biased blocks
*============================================================================
.include ../circuits/sensor_core.spice
.include ../circuits/ptat_cell.spice
.include ../circuits/ctat_cell.spice
.include ../circuits/bias_gen.spice
.include ../circuits/ota_fc.spice
.include ../circuits/gain_stage.spice
.include ../circuits/ramp.spice
.include ../circuits/comparator.spice

*------------------------------------------------------------------------------
* logic outputs while idle, shared by both cases
*------------------------------------------------------------------------------
* The logic holds rst and rrst high and every other switch low while idle,
* and starts cm2 on the second clock after en and cm1 two clocks later, one
* clock in four each. p2 and p1 follow each half a clock later, from the
* falling edge. Both cases see en cross half the supply at 5 us, so one set
* of sources serves both.
* The comparator latch is held in reset. Its preamplifier, which loads vop,
* von, vramp and vstart, does not see the latch clock, and clocking the latch
* nearly triples the run time.
Vqcm2  qcm2_s 0 PULSE(0 {vdd} 6.5u 1n 1n 999n 4u)
Rqcm2  qcm2_s qcm2 1k
Vqcm1  qcm1_s 0 PULSE(0 {vdd} 8.5u 1n 1n 999n 4u)
Rqcm1  qcm1_s qcm1 1k
Vqp2   qp2_s 0 PULSE(0 {vdd} 7u 1n 1n 999n 4u)
Rqp2   qp2_s qp2 1k
Vqp1   qp1_s 0 PULSE(0 {vdd} 9u 1n 1n 999n 4u)
Rqp1   qp1_s qp1 1k
Vqhi   qhi_s 0 {vdd}
Rqhi   qhi_s qhi 1k
Rqlo   0     qlo 1k

*------------------------------------------------------------------------------
* case a: supply ramps from zero in 10 us, en follows it
*------------------------------------------------------------------------------
Vdda   vdda  0 PWL(0 0 10u {vdd})
Vena   ena_s 0 PWL(0 0 10u {vdd})
Rena   ena_s ena 1k
Vrefa  vrefa_s 0 PWL(0 0 10u {vref})
Rrefa  vrefa_s vrefa 1k

Xsa    vdda 0 ena vpa vca sensor_core
Xba    vdda 0 ena vrefa iga ira ica vcma vsta bias_gen

* sampling loads, switch closed
XSpa   vpa  vdda spa 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cpa    spa  0 10.6p
XSca   vca  vdda sca 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cca    sca  0 10.6p

* gain stage idle, ramp in reset, comparator as their load
* preb low: the plates wait at vref, as in the idle channel
Viga   iga  igad 0
Vgga   vdda vdga 0
Xga    vdga 0 igad vpa vca vrefa vcma vopa vona rsta smpea smpa smpba ampa ampba
+      cm1a cm2a finea fineba ctrba ctrba ctrba ctrba ctrba 0 gain_stage
Xra    vdda 0 ira vrefa vsta p1a p1ba p2a p2ba rrsta rrstba vrampa ramp
Xca    vdda 0 ica vopa vona vrampa vsta lata cmpa comparator

* switch drivers
Xbrsta  qhi 0 0 vdda vdda rsta   sky130_fd_sc_hd__buf_1
Xirsta  qhi 0 0 vdda vdda rstba  sky130_fd_sc_hd__inv_1
Xbsmpea qlo 0 0 vdda vdda smpea  sky130_fd_sc_hd__buf_1
Xismpea qlo 0 0 vdda vdda smpeba sky130_fd_sc_hd__inv_1
Xbsmpa  qlo 0 0 vdda vdda smpa   sky130_fd_sc_hd__buf_1
Xismpa  qlo 0 0 vdda vdda smpba  sky130_fd_sc_hd__inv_1
Xbampa  qlo 0 0 vdda vdda ampa   sky130_fd_sc_hd__buf_1
Xiampa  qlo 0 0 vdda vdda ampba  sky130_fd_sc_hd__inv_1
Xbfina  qlo 0 0 vdda vdda finea  sky130_fd_sc_hd__buf_1
Xifina  qlo 0 0 vdda vdda fineba sky130_fd_sc_hd__inv_1
Xbctra  qlo 0 0 vdda vdda ctra   sky130_fd_sc_hd__buf_1
Xictra  qlo 0 0 vdda vdda ctrba  sky130_fd_sc_hd__inv_1
Xbrrsa  qhi 0 0 vdda vdda rrsta  sky130_fd_sc_hd__buf_1
Xirrsa  qhi 0 0 vdda vdda rrstba sky130_fd_sc_hd__inv_1
Xbp1a   qp1 0 0 vdda vdda p1a    sky130_fd_sc_hd__buf_1
Xip1a   qp1 0 0 vdda vdda p1ba   sky130_fd_sc_hd__inv_1
Xbp2a   qp2 0 0 vdda vdda p2a    sky130_fd_sc_hd__buf_1
Xip2a   qp2 0 0 vdda vdda p2ba   sky130_fd_sc_hd__inv_1
Xbcm1a  qcm1 0 0 vdda vdda cm1a   sky130_fd_sc_hd__buf_1
Xicm1a  qcm1 0 0 vdda vdda cm1ba  sky130_fd_sc_hd__inv_1
Xbcm2a  qcm2 0 0 vdda vdda cm2a   sky130_fd_sc_hd__buf_1
Xicm2a  qcm2 0 0 vdda vdda cm2ba  sky130_fd_sc_hd__inv_1
Xilata  qhi 0 0 vdda vdda lata   sky130_fd_sc_hd__inv_1

* wire loads
Cwopa   vopa   0 20f
Cwona   vona   0 20f
Cwrmpa  vrampa 0 20f
Cwsta   vsta   0 20f
Cwcma   vcma   0 20f
Cwcmpa  cmpa   0 20f
Cwp1a   p1a    0 10f
Cwp1ba  p1ba   0 10f
Cwp2a   p2a    0 10f
Cwp2ba  p2ba   0 10f

*------------------------------------------------------------------------------
* case b: supply standing, en low at the operating point, en rises at 5 us
*------------------------------------------------------------------------------
Vddb   vddb  0 {vdd}
Venb   enb_s 0 PWL(0 0 5u 0 5.005u {vdd})
Renb   enb_s enb 1k
Vrefb  vrefb_s 0 {vref}
Rrefb  vrefb_s vrefb 1k

Xsb    vddb 0 enb vpb vcb sensor_core
Xbb    vddb 0 enb vrefb igb irb icb vcmb vstb bias_gen

XSpb   vpb  vddb spb 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cpb    spb  0 10.6p
XScb   vcb  vddb scb 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ccb    scb  0 10.6p

Vigb   igb  igbd 0
Vggb   vddb vdgb 0
Xgb    vdgb 0 igbd vpb vcb vrefb vcmb vopb vonb rstb smpeb smpb smpbb ampb ampbb
+      cm1b cm2b fineb finebb ctrbb ctrbb ctrbb ctrbb ctrbb 0 gain_stage
Xrb    vddb 0 irb vrefb vstb p1b p1bb p2b p2bb rrstb rrstbb vrampb ramp
Xcb    vddb 0 icb vopb vonb vrampb vstb latb cmpb comparator

Xbrstb  qhi 0 0 vddb vddb rstb   sky130_fd_sc_hd__buf_1
Xirstb  qhi 0 0 vddb vddb rstbb  sky130_fd_sc_hd__inv_1
Xbsmpeb qlo 0 0 vddb vddb smpeb  sky130_fd_sc_hd__buf_1
Xismpeb qlo 0 0 vddb vddb smpebb sky130_fd_sc_hd__inv_1
Xbsmpb  qlo 0 0 vddb vddb smpb   sky130_fd_sc_hd__buf_1
Xismpb  qlo 0 0 vddb vddb smpbb  sky130_fd_sc_hd__inv_1
Xbampb  qlo 0 0 vddb vddb ampb   sky130_fd_sc_hd__buf_1
Xiampb  qlo 0 0 vddb vddb ampbb  sky130_fd_sc_hd__inv_1
Xbfinb  qlo 0 0 vddb vddb fineb  sky130_fd_sc_hd__buf_1
Xifinb  qlo 0 0 vddb vddb finebb sky130_fd_sc_hd__inv_1
Xbctrb  qlo 0 0 vddb vddb ctrb   sky130_fd_sc_hd__buf_1
Xictrb  qlo 0 0 vddb vddb ctrbb  sky130_fd_sc_hd__inv_1
Xbrrsb  qhi 0 0 vddb vddb rrstb  sky130_fd_sc_hd__buf_1
Xirrsb  qhi 0 0 vddb vddb rrstbb sky130_fd_sc_hd__inv_1
Xbp1b   qp1 0 0 vddb vddb p1b    sky130_fd_sc_hd__buf_1
Xip1b   qp1 0 0 vddb vddb p1bb   sky130_fd_sc_hd__inv_1
Xbp2b   qp2 0 0 vddb vddb p2b    sky130_fd_sc_hd__buf_1
Xip2b   qp2 0 0 vddb vddb p2bb   sky130_fd_sc_hd__inv_1
Xbcm1b  qcm1 0 0 vddb vddb cm1b   sky130_fd_sc_hd__buf_1
Xicm1b  qcm1 0 0 vddb vddb cm1bb  sky130_fd_sc_hd__inv_1
Xbcm2b  qcm2 0 0 vddb vddb cm2b   sky130_fd_sc_hd__buf_1
Xicm2b  qcm2 0 0 vddb vddb cm2bb  sky130_fd_sc_hd__inv_1
Xilatb  qhi 0 0 vddb vddb latb   sky130_fd_sc_hd__inv_1

Cwopb   vopb   0 20f
Cwonb   vonb   0 20f
Cwrmpb  vrampb 0 20f
Cwstb   vstb   0 20f
Cwcmb   vcmb   0 20f
Cwcmpb  cmpb   0 20f
Cwp1b   p1b    0 10f
Cwp1bb  p1bb   0 10f
Cwp2b   p2b    0 10f
Cwp2bb  p2bb   0 10f

.control
set num_threads=1
save v(vcma) v(vsta) v(vpa) v(vca) v(vpb) v(vcb) i(viga) i(vigb) i(vgga) i(vggb)
+ v(xsa.xptat.n1) v(xsa.xctat.n1) v(xsb.xptat.n1) v(xsb.xctat.n1) v(xba.n1) v(xbb.n1)
+ v(xra.x) v(xrb.x) v(vopa) v(vona) v(vopb) v(vonb)
tran 0.02u 100u 0 0.2u
let last = length(time) - 1

* A cell left at zero current keeps its loop node low, and then no figure is printed.
* Settling band: 1 mV of the final output for the sensor, 1% of the final current for the bias.
let ta = time * 1e6
let tb = time * 1e6 - 5

let pa_late = abs(v(vpa) - v(vpa)[last]) gt 1e-3
let pb_late = abs(v(vpb) - v(vpb)[last]) gt 1e-3
let ptat_a = vecmax(pa_late * ta)
let ptat_b = vecmax(pb_late * tb)
let ptat_on = (v(xsa.xptat.n1)[last] gt 0.2) * (v(xsb.xptat.n1)[last] gt 0.2)
if ptat_on > 0.5
  let ptat_us = ptat_a
  if ptat_b > ptat_a
    let ptat_us = ptat_b
  end
  print ptat_a ptat_b ptat_us
else
  echo "ptat cell left at zero current"
end

let ca_late = abs(v(vca) - v(vca)[last]) gt 1e-3
let cb_late = abs(v(vcb) - v(vcb)[last]) gt 1e-3
let ctat_a = vecmax(ca_late * ta)
let ctat_b = vecmax(cb_late * tb)
let ctat_on = (v(xsa.xctat.n1)[last] gt 0.2) * (v(xsb.xctat.n1)[last] gt 0.2)
if ctat_on > 0.5
  let ctat_us = ctat_a
  if ctat_b > ctat_a
    let ctat_us = ctat_b
  end
  print ctat_a ctat_b ctat_us
else
  echo "ctat cell left at zero current"
end

let ga_late = abs(i(viga) - i(viga)[last]) gt 0.01 * abs(i(viga)[last])
let gb_late = abs(i(vigb) - i(vigb)[last]) gt 0.01 * abs(i(vigb)[last])
let bias_a = vecmax(ga_late * ta)
let bias_b = vecmax(gb_late * tb)
let bias_on = (abs(i(viga)[last]) gt 0.3e-6) * (abs(i(vigb)[last]) gt 0.3e-6)
if bias_on > 0.5
  let bias_us = bias_a
  if bias_b > bias_a
    let bias_us = bias_b
  end
  print bias_a bias_b bias_us
else
  echo "bias generator left at zero current"
end
let ib_gain_ua = 1e6 * i(viga)[last]
let vcm_v = v(vcma)[last]
let vstart_v = v(vsta)[last]
print ib_gain_ua vcm_v vstart_v

*------------------------------------------------------------------------------
* gain-stage bias and ramp reference
*------------------------------------------------------------------------------
* The CMFB refresh kicks the OTA's ib node once every 4-us pattern, and the
* switched capacitor pulls the ramp's reference node x once a phase, so both
* are read as a trailing average over one pattern.
* Settling band: 1% of the final OTA supply current for the gain stage, and
* 0.1% of the final average of x for the ramp (0.26 LSB of ramp slope over
* the full count). The OTA current at every instant (gain_inst_us) and the
* ramp at a 1% band (ramp_coarse_us) are printed beside them. While the
* output common mode is still converging, each refresh pulls ib.
let ota_a_ua = 1e6 * i(vgga)
let ota_b_ua = 1e6 * i(vggb)
let oa_late = abs(ota_a_ua - ota_a_ua[last]) gt 0.01 * abs(ota_a_ua[last])
let ob_late = abs(ota_b_ua - ota_b_ua[last]) gt 0.01 * abs(ota_b_ua[last])
let gain_inst_a = vecmax(oa_late * ta)
let gain_inst_b = vecmax(ob_late * tb)
let vocm_a_v = (v(vopa)[last] + v(vona)[last]) / 2
let vocm_b_v = (v(vopb)[last] + v(vonb)[last]) / 2
let gain_inst_us = gain_inst_a
if gain_inst_b > gain_inst_a
  let gain_inst_us = gain_inst_b
end
print gain_inst_a gain_inst_b gain_inst_us vocm_a_v vocm_b_v

* The averages are integrated on the simulator's own steps and read on the
* 0.02 us grid of the tran step; the 0.2 us maximum step keeps the run's cost.
* Each figure is the time after which the average stays in its band, the
* crossing interpolated between the last grid point outside and the next. The
* final value is the last pattern's average, and its drift over the last
* 20 us is printed to show that it has settled.
let sga = integ(ota_a_ua)
let sgb = integ(ota_b_ua)
let sxa = integ(v(xra.x))
let sxb = integ(v(xrb.x))
linearize sga sgb sxa sxb
let n = length(time)
let w = 200
let k = n - 1 - w
let tw = time[w, n - 1] * 1e6
let m = length(tw) - 1
let index = vector(m + 1)
let ota_a_avg = (sga[w, n - 1] - sga[0, k]) / 4e-6
let ota_b_avg = (sgb[w, n - 1] - sgb[0, k]) / 4e-6
let x_a_avg = (sxa[w, n - 1] - sxa[0, k]) / 4e-6
let x_b_avg = (sxb[w, n - 1] - sxb[0, k]) / 4e-6
let ota_a_end = ota_a_avg[m]
let ota_b_end = ota_b_avg[m]
let x_a_end = x_a_avg[m]
let x_b_end = x_b_avg[m]

* deviation, band and time origin of each figure
let dev_gain_a = abs(ota_a_avg - ota_a_end) / ota_a_end
let dev_gain_b = abs(ota_b_avg - ota_b_end) / ota_b_end
let dev_ramp_a = abs(x_a_avg - x_a_end) / x_a_end
let dev_ramp_b = abs(x_b_avg - x_b_end) / x_b_end
let dev_ramp_coarse_a = dev_ramp_a
let dev_ramp_coarse_b = dev_ramp_b
let band_gain_a = 0.01
let band_gain_b = 0.01
let band_ramp_a = 1e-3
let band_ramp_b = 1e-3
let band_ramp_coarse_a = 0.01
let band_ramp_coarse_b = 0.01
let origin_gain_a = 0
let origin_gain_b = 5
let origin_ramp_a = 0
let origin_ramp_b = 5
let origin_ramp_coarse_a = 0
let origin_ramp_coarse_b = 5

* last crossing into the band
foreach fig gain_a gain_b ramp_a ramp_b ramp_coarse_a ramp_coarse_b
  let dev = dev_$fig
  let band = band_$fig
  let j = vecmax((dev gt band) * index)
  if j = m
    let $fig = tw[m] - origin_$fig
  else
    let $fig = tw[j] + (tw[j + 1] - tw[j]) * (dev[j] - band) / (dev[j] - dev[j + 1]) - origin_$fig
  end
  if j = 0
    if dev[0] le band
      let $fig = tw[0] - origin_$fig
    end
  end
end

let late = tw ge tw[m] - 20
let x_drift_pct = 100 * vecmax(late * dev_ramp_a)
if 100 * vecmax(late * dev_ramp_b) > x_drift_pct
  let x_drift_pct = 100 * vecmax(late * dev_ramp_b)
end
let gain_on = (ota_a_end gt 3) * (ota_b_end gt 3)
if gain_on > 0.5
  let gain_us = gain_a
  if gain_b > gain_a
    let gain_us = gain_b
  end
  print gain_a gain_b gain_us ota_a_end ota_b_end
else
  echo "gain-stage OTA left at zero current"
end

let ramp_on = (x_a_end gt 0.9) * (x_b_end gt 0.9)
if ramp_on > 0.5
  let ramp_us = ramp_a
  if ramp_b > ramp_a
    let ramp_us = ramp_b
  end
  let ramp_coarse_us = ramp_coarse_a
  if ramp_coarse_b > ramp_coarse_a
    let ramp_coarse_us = ramp_coarse_b
  end
  print ramp_a ramp_b ramp_us ramp_coarse_us x_a_end x_b_end x_drift_pct
else
  echo "ramp reference left at zero current"
end
.endc
.end
