**********************************************************************
* gain_stage.spice  switched-capacitor PTAT minus CTAT gain stage
**********************************************************************

.subckt gain_stage vdd vss ib vinp vinn vref vcm vop von rst smpe smp smpb amp ampb
+ cm1 cm2 fine fineb ctr0b ctr1b ctr2b ctr3b ctr4b preb
xota     vdd vss ib sn sp vop von cmc ota_fc
xnet     vdd vss ib vinp vinn vref vcm vop von rst smpe smp smpb amp ampb cm1 cm2 fine fineb
+ ctr0b ctr1b ctr2b ctr3b ctr4b sp sn cmc lp ln preb gain_network
.ends gain_stage

**********************************************************************
* Capacitor network and switches
**********************************************************************
* Kept apart from the OTA so that the loop-gain testbench can open the
* loop between them. sp and sn are the summing nodes of the vop and von
* halves, lp and ln the sampling plates.

.subckt gain_network vdd vss ib vinp vinn vref vcm vop von rst smpe smp smpb amp ampb cm1 cm2 fine fineb
+ ctr0b ctr1b ctr2b ctr3b ctr4b sp sn cmc lp ln preb

* plate precharge
* Both plates wait at vref until sampling starts. From their old level the
* plates pulled vptat down by about 250 mV, and the kick coupled into the
* output cascode gates inside mpc3 and left a tail of several microseconds.
xmqp     lp    preb   vref  vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35  ad=0.29 as=0.29 pd=2.58 ps=2.58    $ off from the first sampling cycle, so its charge is overwritten by tracking
xmqn     ln    preb   vref  vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35  ad=0.29 as=0.29 pd=2.58 ps=2.58

* input sampling
xmsp     vinp  smp    lp    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58    $ switch time constant 36 ns with 10.6 pF, small beside the 20 kohm source
xmspp    vinp  smpb   lp    vdd  sky130_fd_pr__pfet_01v8_lvt w=2     l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58    $ lvt to pass 1.3 V at ss and cold
xmsn     vinn  smp    ln    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnp    vinn  smpb   ln    vdd  sky130_fd_pr__pfet_01v8_lvt w=2     l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58

* plate short during amplify
* The sampling plates are tied together rather than to a reference, so the
* summing-node common mode does not follow the sensor common mode.
xmap     lp    amp    ln    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58    $ plates sit anywhere from 0.3 to 1.3 V, so a full gate
xmapp    lp    ampb   ln    vdd  sky130_fd_pr__pfet_01v8_lvt w=2     l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58

* summing-node reset, opened first
xmep     sp    smpe   vcm   vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26    $ NMOS only at 0.5 V, small for charge injection and leakage
xmen     sn    smpe   vcm   vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26

* feedback reset
xmrp     sp    rst    vop   vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26    $ NMOS only, outputs below 0.7 V
xmrn     sn    rst    von   vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26

* sampling capacitors, 18 units a side
xcsp0    lp    sp    sky130_fd_pr__cap_mim_m3_1 w=17    l=17    $ 0.59 pF unit; 18 units give Cs/Cf 0.82 wide and 9 fine
xcsp1    lp    sp    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsp2    lp    sp    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsp3    lp    sp    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsp4    lp    sp    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsp5    lp    sp    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsp6    lp    sp    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsp7    lp    sp    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsp8    lp    sp    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsp9    lp    sp    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsp10   lp    sp    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsp11   lp    sp    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsp12   lp    sp    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsp13   lp    sp    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsp14   lp    sp    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsp15   lp    sp    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsp16   lp    sp    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsp17   lp    sp    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsn0    ln    sn    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsn1    ln    sn    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsn2    ln    sn    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsn3    ln    sn    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsn4    ln    sn    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsn5    ln    sn    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsn6    ln    sn    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsn7    ln    sn    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsn8    ln    sn    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsn9    ln    sn    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsn10   ln    sn    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsn11   ln    sn    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsn12   ln    sn    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsn13   ln    sn    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsn14   ln    sn    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsn15   ln    sn    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsn16   ln    sn    sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcsn17   ln    sn    sky130_fd_pr__cap_mim_m3_1 w=17    l=17

* feedback capacitors, fine part
xcfp0    sp    vop   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfp1    sp    vop   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfn0    sn    von   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfn1    sn    von   sky130_fd_pr__cap_mim_m3_1 w=17    l=17

* feedback capacitors, wide extension
* In the fine range the extension is shorted to the output, so its switch
* always sees a negative gate drive and leaks nothing into the summing node.
xmwp     sp    fineb  xp    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 4 ns in series with 11.8 pF
xmwn     sn    fineb  xn    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfp     xp    fine   vop   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42    $ static short, minimum size
xmfn     xn    fine   von   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xcfp2    xp    vop   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfp3    xp    vop   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfp4    xp    vop   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfp5    xp    vop   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfp6    xp    vop   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfp7    xp    vop   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfp8    xp    vop   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfp9    xp    vop   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfp10   xp    vop   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfp11   xp    vop   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfp12   xp    vop   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfp13   xp    vop   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfp14   xp    vop   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfp15   xp    vop   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfp16   xp    vop   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfp17   xp    vop   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfp18   xp    vop   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfp19   xp    vop   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfp20   xp    vop   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfp21   xp    vop   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfn2    xn    von   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfn3    xn    von   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfn4    xn    von   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfn5    xn    von   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfn6    xn    von   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfn7    xn    von   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfn8    xn    von   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfn9    xn    von   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfn10   xn    von   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfn11   xn    von   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfn12   xn    von   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfn13   xn    von   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfn14   xn    von   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfn15   xn    von   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfn16   xn    von   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfn17   xn    von   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfn18   xn    von   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfn19   xn    von   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfn20   xn    von   sky130_fd_pr__cap_mim_m3_1 w=17    l=17
xcfn21   xn    von   sky130_fd_pr__cap_mim_m3_1 w=17    l=17

* centring plate drivers
* Each plate is driven to vref only while its bit is set and, on the vop half,
* during amplify or, on the von half, before it. The charge per step is
* Cc vref a side with opposite signs, so the summing-node common mode stays put.
xmupf    mpf   fineb  vref  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.244 as=0.244 pd=2.26 ps=2.26    $ lvt to pass vref at ss and cold
xmvpf    cpf   ampb   mpf   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmdpf    cpf   fineb  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42    $ pull-down, minimum size
xmepf    cpf   ampb   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmunf    mnf   fineb  vref  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmvnf    cnf   amp    mnf   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmdnf    cnf   fineb  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmenf    cnf   amp    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmup0    mp0   ctr0b  vref  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmvp0    cp0   ampb   mp0   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmdp0    cp0   ctr0b  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmep0    cp0   ampb   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmun0    mn0   ctr0b  vref  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmvn0    cn0   amp    mn0   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmdn0    cn0   ctr0b  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmen0    cn0   amp    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmup1    mp1   ctr1b  vref  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmvp1    cp1   ampb   mp1   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmdp1    cp1   ctr1b  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmep1    cp1   ampb   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmun1    mn1   ctr1b  vref  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmvn1    cn1   amp    mn1   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmdn1    cn1   ctr1b  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmen1    cn1   amp    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmup2    mp2   ctr2b  vref  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmvp2    cp2   ampb   mp2   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmdp2    cp2   ctr2b  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmep2    cp2   ampb   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmun2    mn2   ctr2b  vref  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmvn2    cn2   amp    mn2   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmdn2    cn2   ctr2b  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmen2    cn2   amp    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmup3    mp3   ctr3b  vref  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmvp3    cp3   ampb   mp3   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmdp3    cp3   ctr3b  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmep3    cp3   ampb   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmun3    mn3   ctr3b  vref  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmvn3    cn3   amp    mn3   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmdn3    cn3   ctr3b  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmen3    cn3   amp    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmup4    mp4   ctr4b  vref  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmvp4    cp4   ampb   mp4   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmdp4    cp4   ctr4b  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmep4    cp4   ampb   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmun4    mn4   ctr4b  vref  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmvn4    cn4   amp    mn4   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmdn4    cn4   ctr4b  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmen4    cn4   amp    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* centring capacitors, fixed part
xccpf    cpf   sp    sky130_fd_pr__cap_mim_m3_1 w=16.62 l=16.62    $ places the design centring code at 37 C near 15 at tt, 9 at ss and 22 at ff
xccnf    cnf   sn    sky130_fd_pr__cap_mim_m3_1 w=16.62 l=16.62

* centring capacitors, binary array of unit pairs
xccp0_0  cp0   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61    $ 6.2 fF units, two a side per step, 25 mV of output a step
xccp0_1  cp0   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn0_0  cn0   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn0_1  cn0   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp1_0  cp1   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp1_1  cp1   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp1_2  cp1   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp1_3  cp1   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn1_0  cn1   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn1_1  cn1   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn1_2  cn1   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn1_3  cn1   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp2_0  cp2   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp2_1  cp2   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp2_2  cp2   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp2_3  cp2   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp2_4  cp2   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp2_5  cp2   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp2_6  cp2   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp2_7  cp2   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn2_0  cn2   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn2_1  cn2   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn2_2  cn2   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn2_3  cn2   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn2_4  cn2   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn2_5  cn2   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn2_6  cn2   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn2_7  cn2   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp3_0  cp3   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp3_1  cp3   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp3_2  cp3   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp3_3  cp3   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp3_4  cp3   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp3_5  cp3   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp3_6  cp3   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp3_7  cp3   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp3_8  cp3   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp3_9  cp3   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp3_10 cp3   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp3_11 cp3   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp3_12 cp3   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp3_13 cp3   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp3_14 cp3   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp3_15 cp3   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn3_0  cn3   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn3_1  cn3   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn3_2  cn3   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn3_3  cn3   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn3_4  cn3   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn3_5  cn3   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn3_6  cn3   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn3_7  cn3   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn3_8  cn3   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn3_9  cn3   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn3_10 cn3   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn3_11 cn3   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn3_12 cn3   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn3_13 cn3   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn3_14 cn3   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn3_15 cn3   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_0  cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_1  cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_2  cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_3  cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_4  cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_5  cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_6  cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_7  cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_8  cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_9  cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_10 cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_11 cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_12 cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_13 cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_14 cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_15 cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_16 cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_17 cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_18 cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_19 cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_20 cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_21 cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_22 cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_23 cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_24 cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_25 cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_26 cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_27 cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_28 cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_29 cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_30 cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccp4_31 cp4   sp    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_0  cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_1  cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_2  cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_3  cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_4  cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_5  cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_6  cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_7  cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_8  cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_9  cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_10 cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_11 cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_12 cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_13 cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_14 cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_15 cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_16 cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_17 cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_18 cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_19 cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_20 cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_21 cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_22 cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_23 cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_24 cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_25 cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_26 cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_27 cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_28 cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_29 cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_30 cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61
xccn4_31 cn4   sn    sky130_fd_pr__cap_mim_m3_1 w=1.61  l=1.61

* output load
* Holds the closed-loop band near 270 kHz, which limits the OTA's integrated
* noise while amplify still settles far inside its phase. It is drawn between
* the outputs in both orientations, so the CM loop does not see it.
xclo0    vop   von   sky130_fd_pr__cap_mim_m3_1 w=16    l=16    $ 0.52 pF each, 1.04 pF differential
xclo1    von   vop   sky130_fd_pr__cap_mim_m3_1 w=16    l=16

* CMFB main capacitors
xcmp     vop   cmc   sky130_fd_pr__cap_mim_m3_1 w=22    l=22    $ 1 pF, large against the CMFB gate load
xcmn     von   cmc   sky130_fd_pr__cap_mim_m3_1 w=22    l=22
xcmg0    cmc   vss   sky130_fd_pr__cap_mim_m3_1 w=22    l=22    $ 4 pF in all, divides the CM loop gain for margin against the fold-node pole
xcmg1    cmc   vss   sky130_fd_pr__cap_mim_m3_1 w=22    l=22
xcmg2    cmc   vss   sky130_fd_pr__cap_mim_m3_1 w=22    l=22
xcmg3    cmc   vss   sky130_fd_pr__cap_mim_m3_1 w=22    l=22

* CMFB refresh
* Refresh capacitors are charged to vcm minus the sink bias and then shared
* with the main capacitors on every pattern until amplify starts.
xcrp     rpo   rpc   sky130_fd_pr__cap_mim_m3_1 w=27    l=27    $ 1.5 pF, half again the main capacitor, so the common mode converges within 50 us of en
xcrn     rno   rnc   sky130_fd_pr__cap_mim_m3_1 w=27    l=27
xm1po    rpo   cm1    vcm   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum size, 1 pF settles within the phase
xm1pc    rpc   cm1    ib    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1no    rno   cm1    vcm   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1nc    rnc   cm1    ib    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2po    rpo   cm2    vop   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2pc    rpc   cm2    cmc   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2no    rno   cm2    von   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2nc    rnc   cm2    cmc   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
cwsp     sp    vss  20f
cwsn     sn    vss  20f
cwlp     lp    vss  40f
cwln     ln    vss  40f
cwop     vop   vss  20f
cwon     von   vss  20f
cwcm     cmc   vss  5f

.ends gain_network
