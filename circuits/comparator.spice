*===========================================================================
* comparator.spice  differential-difference preamplifier and clocked latch
*===========================================================================
.subckt comparator vdd vss ib inp inn vramp vstart lat out

* bias from ib
XMNB   ib     ib     vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA diode
XMNP   pb     ib     vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA into the PMOS diode
XMPB   pb     pb     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=2    l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail reference

* split tails, 2 uA each
XT1A   s1a    pb     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=8    ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2x reference, L 8 so that the pairs keep equal gm
XT1B   s1b    pb     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=8    ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2x reference, L 8 so that the pairs keep equal gm
XT2A   s2a    pb     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=8    ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2x reference, L 8 so that the pairs keep equal gm
XT2B   s2b    pb     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=8    ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2x reference, L 8 so that the pairs keep equal gm

* pair 1, inp against vramp
XM1A   pre_p  inp    s1a    s1a    sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bulk on source for headroom
XM1B   pre_n  vramp  s1b    s1b    sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bulk on source for headroom
XRD1  s1a   s1b   vss sky130_fd_pr__res_high_po_0p35 l=90  $ 0.1 Mohm, 0.5 uA swing at 70 mV of a 2 uA tail; halved with the loads to keep the gain

* pair 2, inn against vstart
XM2A   pre_n  inn    s2a    s2a    sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bulk on source for headroom
XM2B   pre_p  vstart s2b    s2b    sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bulk on source for headroom
XRD2  s2a   s2b   vss sky130_fd_pr__res_high_po_0p35 l=90  $ matched to XRD1

* preamplifier loads
XRLP  pre_p vss   vss sky130_fd_pr__res_high_po_0p35 l=45  $ 50 kohm puts pre_p near 0.15 V: pair 2 at its lowest gate (0.35 V) keeps 0.4 V drain-source at ff, 125 C
XRLN  pre_n vss   vss sky130_fd_pr__res_high_po_0p35 l=45  $ matched to XRLP

* level shift into the latch
XFSP   fp     pb     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=2    l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA
XFSN   fn     pb     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=2    l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA
XFP    vss    pre_p  fp     fp     sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ follower, also blocks kickback
XFN    vss    pre_n  fn     fn     sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ follower, also blocks kickback

* latch, evaluates while lat is high
* The latch is made slow on purpose (about 100 ns) so that its decision does not
* depend on the simulator's time step in the long channel runs.
XLT    tl     lat    vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58  $ moderate tail, decides within 100 ns at ff
XLI1   d1     fp     tl     vss    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, fp and fn sit near 0.83 V at ff, 125 C
XLI2   d2     fn     tl     vss    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, fp and fn sit near 0.83 V at ff, 125 C
XLN1   o1     o2     d1     vss    sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long L for gain, regenerates in tens of ns
XLN2   o2     o1     d2     vss    sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long L for gain, regenerates in tens of ns
XLP1   o1     o2     vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long L for gain, regenerates in tens of ns
XLP2   o2     o1     vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long L for gain, regenerates in tens of ns
XLR1   o1     lat    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, reset only
XLR2   o2     lat    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, reset only
XLR3   d1     lat    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, reset only
XLR4   d2     lat    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, reset only
XLR5   tl     lat    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tail node too, never left floating
XCO1   o1     vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF, see above
XCO2   o2     vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ matched to XCO1

* matched inverters, equal load on o1 and o2
* Both latch outputs fall together before regeneration, so the inverters are
* skewed to a low threshold to keep set and clear from pulsing together.
XIAP   set    o1     vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up
XIAN   set    o1     vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong pull-down
XIBP   clr    o2     vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up
XIBN   clr    o2     vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong pull-down

* output SR latch
XQP1   qm     clr    vdd    vdd    sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pull-up, 4x
XQP2   q      qb     qm     vdd    sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pull-up, 4x
XQN1   q      clr    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XQN2   q      qb     vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XQP3   qn     set    vdd    vdd    sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pull-up, 4x
XQP4   qb     q      qn     vdd    sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pull-up, 4x
XQN3   qb     set    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XQN4   qb     q      vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* output buffer
XOAP   qo     q      vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
XOAN   qo     q      vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
XOBP   out    qo     vdd    vdd    sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x, drives the logic
XOBN   out    qo     vss    vss    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x, drives the logic
.ends
