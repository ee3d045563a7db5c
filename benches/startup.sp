startup: start-up of the sensor cells and the bias generator
*============================================================================
* startup.sp  start-up of the sensor cells and bias
*============================================================================
.include ../circuits/sensor_core.spice
.include ../circuits/ptat_cell.spice
.include ../circuits/ctat_cell.spice
.include ../circuits/bias_gen.spice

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
Cpa    spa  0 6p
XSca   vca  vdda sca 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cca    sca  0 6p

* bias loads, NMOS diodes of the receiving blocks
Viga   iga  igad 0
XDga   igad igad 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDra   ira  ira  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDca   ica  ica  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
Cpb    spb  0 6p
XScb   vcb  vddb scb 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ccb    scb  0 6p

Vigb   igb  igbd 0
XDgb   igbd igbd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDrb   irb  irb  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDcb   icb  icb  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(vcma) v(vsta) v(vpa) v(vca) v(vpb) v(vcb) i(viga) i(vigb) v(xsa.xptat.n1) v(xsa.xctat.n1) v(xsb.xptat.n1) v(xsb.xctat.n1) v(xba.n1) v(xbb.n1)
tran 20n 150u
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
  let ptat_us = vecmax(ptat_a) 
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
.endc
.end
