*============================================================================
* sample_amplify.inc  supplies, blocks and phases of one conversion's front end
*============================================================================
* Cycle 0 at 50 us; the held output is read at the end of cycle 17 (67.9 us).
* The including deck sets the range and centring inputs fine_in and ctr4_in
* to ctr0_in.

*============================================================================
* Supplies and reference
*============================================================================
vsup  vdd 0 pwl(0 0 10u {vdd})
vvref vref_src 0 pwl(0 0 10u {vref})
rvref vref_src vref 100
ven   en_src 0 pwl(0 0 10u {vdd})
ren   en_src en 1k

*============================================================================
* Blocks
*============================================================================
xbias   vdd 0 en vref ib_gain ib_ramp ib_comp vcm vstart bias_gen
xsensor vdd 0 en vptat vctat sensor_core
xgain   vdd 0 ib_gain vptat vctat vref vcm vop von rst smpe smp smpb amp ampb
+       cm1 cm2 fine fineb ctr0b ctr1b ctr2b ctr3b ctr4b preb gain_stage

* ramp and comparator bias loads
xmlr ib_ramp ib_ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlc ib_comp ib_comp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator inputs and wire loads
cvop vop 0 70f
cvon von 0 70f
cvpt vptat 0 20f
cvct vctat 0 20f

*============================================================================
* Phases, cycle 0 at 50 us
*============================================================================
vrst rst_in 0 pwl(0 {vdd} 59u {vdd} 59.005u 0)
vpre pre_in 0 pwl(0 {vdd} 51u {vdd} 51.005u 0)
vsmpe smpe_in 0 pwl(0 0 51u 0 51.005u {vdd} 59u {vdd} 59.005u 0 72.0u 0)
vsmp smp_in 0 pwl(0 0 51.5u 0 51.505u {vdd} 59.5u {vdd} 59.505u 0 72.0u 0)
vamp amp_in 0 pwl(0 0 60u 0 60.005u {vdd} 71.9u {vdd} 71.905u 0 72.0u 0)
vcm1 cm1_in 0 pwl(0 0 1u 0 1.005u {vdd} 2u {vdd} 2.005u 0 5u 0
+ 5.005u {vdd} 6u {vdd} 6.005u 0 9u 0 9.005u {vdd} 10u {vdd}
+ 10.005u 0 13u 0 13.005u {vdd} 14u {vdd} 14.005u 0 17u 0
+ 17.005u {vdd} 18u {vdd} 18.005u 0 21u 0 21.005u {vdd} 22u {vdd}
+ 22.005u 0 25u 0 25.005u {vdd} 26u {vdd} 26.005u 0 29u 0
+ 29.005u {vdd} 30u {vdd} 30.005u 0 33u 0 33.005u {vdd} 34u {vdd}
+ 34.005u 0 37u 0 37.005u {vdd} 38u {vdd} 38.005u 0 41u 0
+ 41.005u {vdd} 42u {vdd} 42.005u 0 45u 0 45.005u {vdd} 46u {vdd}
+ 46.005u 0 49u 0 49.005u {vdd} 50u {vdd} 50.005u 0 53u 0
+ 53.005u {vdd} 54u {vdd} 54.005u 0 57u 0 57.005u {vdd} 58u {vdd}
+ 58.005u 0 72.0u 0)
vcm2 cm2_in 0 pwl(0 0 3u 0 3.005u {vdd} 4u {vdd} 4.005u 0 7u 0
+ 7.005u {vdd} 8u {vdd} 8.005u 0 11u 0 11.005u {vdd} 12u {vdd}
+ 12.005u 0 15u 0 15.005u {vdd} 16u {vdd} 16.005u 0 19u 0
+ 19.005u {vdd} 20u {vdd} 20.005u 0 23u 0 23.005u {vdd} 24u {vdd}
+ 24.005u 0 27u 0 27.005u {vdd} 28u {vdd} 28.005u 0 31u 0
+ 31.005u {vdd} 32u {vdd} 32.005u 0 35u 0 35.005u {vdd} 36u {vdd}
+ 36.005u 0 39u 0 39.005u {vdd} 40u {vdd} 40.005u 0 43u 0
+ 43.005u {vdd} 44u {vdd} 44.005u 0 47u 0 47.005u {vdd} 48u {vdd}
+ 48.005u 0 51u 0 51.005u {vdd} 52u {vdd} 52.005u 0 55u 0
+ 55.005u {vdd} 56u {vdd} 56.005u 0 72.0u 0)

*============================================================================
* Switch drivers
*============================================================================
xbrst  rst_in  0 0 vdd vdd rst   sky130_fd_sc_hd__buf_1
xirst  rst_in  0 0 vdd vdd rstb  sky130_fd_sc_hd__inv_1
xbsmpe smpe_in 0 0 vdd vdd smpe  sky130_fd_sc_hd__buf_1
xismpe smpe_in 0 0 vdd vdd smpeb sky130_fd_sc_hd__inv_1
xbsmp  smp_in  0 0 vdd vdd smp   sky130_fd_sc_hd__buf_1
xismp  smp_in  0 0 vdd vdd smpb  sky130_fd_sc_hd__inv_1
xipre  pre_in  0 0 vdd vdd preb  sky130_fd_sc_hd__inv_1
xbamp  amp_in  0 0 vdd vdd amp   sky130_fd_sc_hd__buf_1
xiamp  amp_in  0 0 vdd vdd ampb  sky130_fd_sc_hd__inv_1
xbcm1  cm1_in  0 0 vdd vdd cm1   sky130_fd_sc_hd__buf_1
xicm1  cm1_in  0 0 vdd vdd cm1b  sky130_fd_sc_hd__inv_1
xbcm2  cm2_in  0 0 vdd vdd cm2   sky130_fd_sc_hd__buf_1
xicm2  cm2_in  0 0 vdd vdd cm2b  sky130_fd_sc_hd__inv_1
xbfin  fine_in 0 0 vdd vdd fine  sky130_fd_sc_hd__buf_1
xifin  fine_in 0 0 vdd vdd fineb sky130_fd_sc_hd__inv_1
xbc4   ctr4_in 0 0 vdd vdd ctr4  sky130_fd_sc_hd__buf_1
xic4   ctr4_in 0 0 vdd vdd ctr4b sky130_fd_sc_hd__inv_1
xbc3   ctr3_in 0 0 vdd vdd ctr3  sky130_fd_sc_hd__buf_1
xic3   ctr3_in 0 0 vdd vdd ctr3b sky130_fd_sc_hd__inv_1
xbc2   ctr2_in 0 0 vdd vdd ctr2  sky130_fd_sc_hd__buf_1
xic2   ctr2_in 0 0 vdd vdd ctr2b sky130_fd_sc_hd__inv_1
xbc1   ctr1_in 0 0 vdd vdd ctr1  sky130_fd_sc_hd__buf_1
xic1   ctr1_in 0 0 vdd vdd ctr1b sky130_fd_sc_hd__inv_1
xbc0   ctr0_in 0 0 vdd vdd ctr0  sky130_fd_sc_hd__buf_1
xic0   ctr0_in 0 0 vdd vdd ctr0b sky130_fd_sc_hd__inv_1

