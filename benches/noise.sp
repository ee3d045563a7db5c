noise  sampled noise of the sensor pair and the fine-range gain stage, an estimate from .noise and kT/C
**********************************************************************
* noise.sp  noise estimate of one fine conversion
**********************************************************************

.include ../circuits/sensor_core.spice
.include ../circuits/ptat_cell.spice
.include ../circuits/ctat_cell.spice
.include ../circuits/ota_fc.spice
.include ../circuits/gain_stage.spice

.options reltol=1e-4 method=gear

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the noise of one conversion is estimated from three parts,
* each referred to the held output: the sensor pair sampled on Cs, the OTA
* and the switches in amplify, and the charge frozen on the summing nodes
* when the reset opens (kT/C). The parts are taken as uncorrelated.

.param t0    = 40u
.param edge  = 5n
.param vh    = {vdd}
.param vcmid = 0.8
.param dfine = 0.181
.param lbig  = 1u
.csparam t0 = {t0}

**********************************************************************
* Sensor pair on its sampling load
**********************************************************************
* Each output drives 18 Cs units through the input switch pair, closed,
* as in the sample phase. The far plates sit on a quiet source at the
* summing-node level, so the switches and the sensor are the only noise
* sources here. The plates see the sensor through its own output
* resistance and the switch, so the plate noise is integrated over the
* whole spectrum and the sensor's share is what the sampling holds.

vsdd   sdd     0 {vdd}
vsen   sen_s   0 {vdd}
rsen   sen_s   sen 1k
vsum   sum     0 dc {vref*5/12} ac 0
iinj   0       vptat dc 0 ac 0

xsense sdd 0 sen vptat vctat sensor_core

xswpn  vptat sdd lpp 0   sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswpp  vptat 0   lpp sdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswnn  vctat sdd lpn 0   sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswnp  vctat 0   lpn sdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwlpp  lpp     0 40f
cwlpn  lpn     0 40f
xcsp0  lpp sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsp1  lpp sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsp2  lpp sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsp3  lpp sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsp4  lpp sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsp5  lpp sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsp6  lpp sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsp7  lpp sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsp8  lpp sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsp9  lpp sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsp10 lpp sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsp11 lpp sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsp12 lpp sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsp13 lpp sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsp14 lpp sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsp15 lpp sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsp16 lpp sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsp17 lpp sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsn0  lpn sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsn1  lpn sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsn2  lpn sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsn3  lpn sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsn4  lpn sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsn5  lpn sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsn6  lpn sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsn7  lpn sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsn8  lpn sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsn9  lpn sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsn10 lpn sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsn11 lpn sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsn12 lpn sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsn13 lpn sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsn14 lpn sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsn15 lpn sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsn16 lpn sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsn17 lpn sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* unit capacitor and thermometer
vunit  unit_s  0 dc 0 ac 1
runit  unit_s  unit 1
xcunit unit    0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
vtherm therm   0 0.1
xtherm therm   0 0 sky130_fd_pr__res_high_po_0p35 l=10

* lone poly probe
* A res_high_po unit of the size of the PTAT cell's r1, outside the sensor
* core, shows that the kit's poly resistors make noise in .noise. It is read
* by its own node, because an extracted core is flat and renames its devices.
vprobe probe_s 0 dc 0 ac 1
xprobe probe_s probe 0 sky130_fd_pr__res_high_po_0p35 l=168.46
iprobe probe   0 1u

**********************************************************************
* Gain stage, fine range, centring code 16
**********************************************************************
* As in the ota_loop bench, a transient copy runs one sample-and-amplify
* cycle to cycle 17, and its summing-node, plate, CMFB and output voltages
* set the DC closure of a second copy, whose OTA is fed through series
* sources at its inputs. Huge inductors hold the floating nodes at DC and
* are open at every frequency of the noise run; they are small during the
* transient, each with a noiseless 10 kohm resistor in series that damps
* its ring with the summing-node capacitance, as in the ota_loop bench.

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

vfinp  vfinp_s 0 {vcmid+dfine/2}
vfinn  vfinn_s 0 {vcmid-dfine/2}
rfinp  vfinp_s vfinp 20k
rfinn  vfinn_s vfinn 20k

* transient copy
iibt   0 ibt 1u
* preb high: no plate precharge, the plates start from the bench sources
xtf    vdd 0 ibt vfinp vfinn vref vcm voptf vontf rst smpe smp smpb amp ampb
+      cm1 cm2 hi lo hi hi hi hi lo hi gain_stage
cloptf voptf 0 50f
clontf vontf 0 50f

* noise copy, amplify
iiba   0 iba 1u
xnaf   vdd 0 iba vfinp vfinn vref vcm vopaf vonaf lo lo lo hi hi lo lo lo hi lo
+      hi hi hi hi lo spaf snaf cmcaf lpaf lnaf hi gain_network
xoaf   vdd 0 iba gnaf gpaf vopaf vonaf cmcaf ota_fc
cloaf  vopaf 0 50f
clnaf  vonaf 0 50f
vjpaf  gpaf  spaf  dc 0 ac 0
vjnaf  gnaf  snaf  dc 0 ac 0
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
save v(voptf) v(vontf) v(xtf.sp) v(xtf.sn) v(xtf.cmc) v(xtf.lp)
let t17 = t0 + 18u - 20n
tran 20n $&t17 0 200n

* transient operating point at cycle 17
meas tran opf  find v(voptf)   at=$&t17
meas tran onf  find v(vontf)   at=$&t17
meas tran spf  find v(xtf.sp)  at=$&t17
meas tran snf  find v(xtf.sn)  at=$&t17
meas tran cmf  find v(xtf.cmc) at=$&t17
meas tran lpf  find v(xtf.lp)  at=$&t17
set opf = $&opf
set onf = $&onf
set spf = $&spf
set snf = $&snf
set cmf = $&cmf
set lpf = $&lpf
let ev = $spf - $opf
alter vhpaf dc = $&ev
let ev = $snf - $onf
alter vhnaf dc = $&ev
let ev = $cmf - $opf
alter vhcaf dc = $&ev
alter vhlaf dc = $lpf
alter lhpaf = 1e15
alter lhnaf = 1e15
alter lhcaf = 1e15
alter lhlaf = 1e15
save all

* operating point check
op
let op_err_mv = 1000 * max(max(abs(v(vopaf) - $opf), abs(v(vonaf) - $onf)), max(abs(v(spaf) - $spf), abs(v(snaf) - $snf)))
let cmc_err_mv = 1000 * abs(v(cmcaf) - $cmf)
let sensor_on = (v(xsense.xptat.n1) gt 0.2) * (v(xsense.xctat.n1) gt 0.2)
let tk = @r.xtherm.x0.rbody[temp] + 273.15
let probe_kohm = -v(probe) / 1e-6 / 1e3
print op_err_mv cmc_err_mv sensor_on tk probe_kohm
set tk = $&tk
set probe_kohm = $&probe_kohm

* unit capacitance at this corner
ac lin 1 1meg 1meg
let cunit = abs(i(vunit)) / (2 * pi * 1e6)
set cunit = $&cunit

* noise gain and closed-loop bandwidth in amplify
alter vjpaf ac = 0.5
alter vjnaf ac = -0.5
ac dec 20 1 1g
let ncl = abs(v(vopaf) - v(vonaf))
let noise_gain = ncl[0]
let ncl_db = db(ncl / noise_gain)
meas ac f3db when ncl_db=-3 fall=1
let ota_bw_khz = f3db / 1e3
print noise_gain ota_bw_khz
set noise_gain = $&noise_gain

* sampling bandwidth seen by the sensor
* A test current into vptat reads the transimpedance to the plate, whose
* corner is the input filter of the sampled sensor noise.
alter vjpaf ac = 0
alter vjnaf ac = 0
alter iinj ac = 1
ac dec 20 1 10g
let zp = abs(v(lpp))
let r_out_kohm = zp[0] / 1e3
let zp_db = db(zp / zp[0])
meas ac fs3db when zp_db=-3 fall=1
let sample_bw_mhz = fs3db / 1e6
print r_out_kohm sample_bw_mhz
alter iinj ac = 0
alter vsum ac = 1

* sensor pair on Cs
* Cs and Cf are whole unit cells, 18 and 2 a side, so the fine gain is their ratio.
set gain_fine = 9
set cf_units = 2
* Noise below 1 Hz is left out: it drifts between the trim and the reading
* rather than within a conversion, and the linearised floating nodes of
* the gain stage hold only well above the junction leakage.
noise v(lpp, lpn) vsum dec 20 1 10g 1
let plate_total = onoise_total
let switch_sq = onoise_total.m.xswpn.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xswpp.msky130_fd_pr__pfet_01v8_lvt^2
+ + onoise_total.m.xswnn.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xswnp.msky130_fd_pr__pfet_01v8_lvt^2
let sensor_in_uv_rms = 1e6 * sqrt(plate_total^2 - switch_sq)
let switch_in_uv_rms = 1e6 * sqrt(switch_sq)
print sensor_in_uv_rms switch_in_uv_rms
set sensor_in = $&sensor_in_uv_rms
set switch_in = $&switch_in_uv_rms

* the same above 10 kHz, where the channel noise of the loop devices dominates
noise v(lpp, lpn) vsum dec 20 10k 10g
let sensor_white_uv_rms = 1e6 * $gain_fine * onoise_total
print sensor_white_uv_rms

* OTA and switches in amplify
alter vjpaf ac = 0.5
alter vjnaf ac = -0.5
noise v(vopaf, vonaf) vjpaf dec 20 1 10g 1
let ota_uv_rms = 1e6 * onoise_total
let ota_in_uv_rms = ota_uv_rms / $noise_gain

* sampled kT/C
* The summing-node charge is frozen when the reset opens, with a variance
* of kT times every capacitance on the node: Cs, Cf, the centring array
* and the OTA input. That sum over Cf is the noise gain. The plates' own
* charge is common mode once amplify shorts them.
let kt = 1.380649e-23 * $tk
let cf = $cf_units * $cunit
let ktc_cs_uv_rms = 1e6 * sqrt(2 * kt * $gain_fine / cf)
let ktc_reset_uv_rms = 1e6 * sqrt(2 * kt * ($noise_gain - $gain_fine) / cf)
let ktc_uv_rms = 1e6 * sqrt(2 * kt * $noise_gain / cf)

* referred to the held output and to degrees
* The held slope is the sensor pair's typical slope (sensor_dc, tt) times
* the fine gain. The trim conversion and the reading each carry the noise.
let sensor_uv_rms = $gain_fine * $sensor_in
let switch_uv_rms = $gain_fine * $switch_in
let total_uv_rms = sqrt(sensor_uv_rms^2 + ota_uv_rms^2 + ktc_uv_rms^2)
let held_uv_per_c = 1645 * $gain_fine
let noise_rms_c = total_uv_rms / held_uv_per_c
let noise_3sigma_c = 3 * sqrt(2) * noise_rms_c
let cunit_pf = $cunit * 1e12
print cunit_pf sensor_uv_rms switch_uv_rms ota_uv_rms ota_in_uv_rms ktc_cs_uv_rms ktc_reset_uv_rms ktc_uv_rms
print total_uv_rms noise_rms_c noise_3sigma_c

* poly probe over 1 Hz at 1 kHz, against the thermal noise of its resistance
noise v(probe) vprobe lin 2 1k 1.001k
let poly_probe_nv_rthz = 1e9 * onoise_total
let poly_thermal_nv_rthz = 1e9 * sqrt(4 * 1.380649e-23 * $tk * $probe_kohm * 1e3)
let poly_probe_ratio = poly_probe_nv_rthz / poly_thermal_nv_rthz
print poly_probe_nv_rthz poly_thermal_nv_rthz poly_probe_ratio
.endc
.end
