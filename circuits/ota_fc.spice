**********************************************************************
* ota_fc.spice  fully differential folded-cascode OTA, PMOS input
**********************************************************************
* Raising cmc raises both sink currents and lowers the output common
* mode. The ib pin is the gate of the sink units, so the gain stage uses
* it as the CMFB refresh reference.

.subckt ota_fc vdd vss ib inp inn outp outn cmc

* bias diode and mirrors
xmbn   bnd  ib   vss  vss  sky130_fd_pr__nfet_01v8     w=12   l=16      ad=3.48 as=3.48 pd=24.6 ps=24.6    $ 1 uA reference, unit of the fold sinks
xmbc   ib   cn   bnd  vss  sky130_fd_pr__nfet_01v8     w=32   l=8       ad=9.28 as=9.28 pd=64.6 ps=64.6    $ cascode so the reference sees the fold-node Vds
xmbpn  bpd  ib   vss  vss  sky130_fd_pr__nfet_01v8     w=12   l=16      ad=3.48 as=3.48 pd=24.6 ps=24.6    $ 1 uA into the PMOS diode
xmbpc  bp   cn   bpd  vss  sky130_fd_pr__nfet_01v8     w=32   l=8       ad=9.28 as=9.28 pd=64.6 ps=64.6    $ cascode, keeps the PMOS currents matched to the sinks
xmbp   bp   bp   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2       ad=0.58 as=0.58 pd=4.58 ps=4.58    $ PMOS reference, 0.5 uA per square
xdcib  ib   vss  sky130_fd_pr__cap_mim_m3_1 w=12 l=12                                                     $ holds ib against refresh kicks

* bias start-up
* The reference cascode is gated by cn, which needs bp, which needs the
* cascode: with all three off the block draws no current and ib sits at vdd.
* While cn is low the inverter below pulls bp down until the loop conducts.
xmsip  cnb  cn   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=8        ad=0.12 as=0.12 pd=1.42 ps=1.42    $ weak, loses to the NMOS once cn is up
xmsin  cnb  cn   vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5      ad=0.58 as=0.58 pd=4.58 ps=4.58    $ holds cnb at vss in operation
xmsuk  bp   cnb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=4        ad=0.12 as=0.12 pd=1.42 ps=1.42    $ kick, about 1 uA while cnb is high

* PMOS cascode bias
xmcpn  cp   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=12   l=16      ad=3.48 as=3.48 pd=24.6 ps=24.6    $ 1 uA
xmcpa  cpm  cpm  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2       ad=0.58 as=0.58 pd=4.58 ps=4.58    $ replica of the PMOS source
xmcpb  cp   cp   cpm  vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=2       ad=1.16 as=1.16 pd=8.58 ps=8.58    $ replica of the PMOS cascode

* NMOS cascode bias
xmcnp  cn   bp   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2       ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 1 uA
xmcna  cn   cn   cny  vss  sky130_fd_pr__nfet_01v8     w=32   l=8       ad=9.28 as=9.28 pd=64.6 ps=64.6    $ replica of the NMOS cascode
xmcnb  cny  cn   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1.5      ad=0.12 as=0.12 pd=1.42 ps=1.42    $ triode, sets the fold nodes near 0.2 V, low enough for the 0.34 V output at 125 C

* input pair and tail
xmt    tail bp   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2   m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 12 uA tail, m= is enough as it sets only the CM
xm1    fa   inp  tail tail sky130_fd_pr__pfet_01v8_lvt w=192  l=4       ad=55.7 as=55.7 pd=385  ps=385     $ 6 uA near weak inversion, gm for noise and settling
xm2    fb   inn  tail tail sky130_fd_pr__pfet_01v8_lvt w=192  l=4       ad=55.7 as=55.7 pd=385  ps=385     $ matched to xm1

* fold sinks, fixed part
* Long units in strong inversion keep the sinks' gm, and with it their
* channel noise, low beside the pair's. In weak inversion they gave most of
* the OTA's noise.
xmsa   fa   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=12   l=16      ad=3.48 as=3.48 pd=24.6 ps=24.6 mult=6 m=6    $ 6 units of 1 uA; mult scales the mismatch draw as 6 units
xmsb   fb   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=12   l=16      ad=3.48 as=3.48 pd=24.6 ps=24.6 mult=6 m=6

* fold sinks, CMFB part
* Shorter units at the VGS of the fixed part keep the gate load on cmc small
* beside the CMFB capacitors. Units of the fixed size load cmc with several
* picofarads and pulled the output common mode low when hot.
xmqa   fa   cmc  vss  vss  sky130_fd_pr__nfet_01v8     w=6.2  l=8       ad=1.80 as=1.80 pd=13.0 ps=13.0 mult=2 m=2    $ a quarter of the sink, for the CM loop
xmqb   fb   cmc  vss  vss  sky130_fd_pr__nfet_01v8     w=6.2  l=8       ad=1.80 as=1.80 pd=13.0 ps=13.0 mult=2 m=2

* NMOS cascodes
xmc1   outn cn   fa   vss  sky130_fd_pr__nfet_01v8     w=64   l=8       ad=18.6 as=18.6 pd=129  ps=129     $ 2 uA at the replica's density, so the fold nodes sit at cny
xmc2   outp cn   fb   vss  sky130_fd_pr__nfet_01v8     w=64   l=8       ad=18.6 as=18.6 pd=129  ps=129     $ 2 uA

* PMOS sources
xmpa   pa   bp   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2       ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2    $ 2 units of 1 uA
xmpb   pb   bp   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2       ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2

* PMOS cascodes
xmpc1  outn cp   pa   vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=2       ad=2.32 as=2.32 pd=16.6 ps=16.6    $ 2 uA at the replica's density
xmpc2  outp cp   pb   vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=2       ad=2.32 as=2.32 pd=16.6 ps=16.6

.ends ota_fc
