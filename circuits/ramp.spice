*===========================================================================
* ramp.spice  switched-capacitor referenced ramp generator
*===========================================================================
.subckt ramp vdd vss ib vref vstart p1 p1b p2 p2b rrst rrstb vramp

* bias from ib
XMNB    ib     ib     vss    vss   sky130_fd_pr__nfet_01v8    w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA diode, long for matching
XMNT1   tail1  ib     vss    vss   sky130_fd_pr__nfet_01v8    w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.5 uA split tail
XMNT2   tail2  ib     vss    vss   sky130_fd_pr__nfet_01v8    w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.5 uA split tail
XMND    vc     ib     vss    vss   sky130_fd_pr__nfet_01v8    w=0.5   l=4     ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.25 uA cascode bias
XMPD    vc     vc     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8     ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 8x the unit current density, sets the mirror Vsd

* reference OTA
XMN1    oa     x      tail1  vss   sky130_fd_pr__nfet_01v8_lvt w=2     l=8     ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long pair, degenerated
XMN2    g      vref   tail2  vss   sky130_fd_pr__nfet_01v8_lvt w=2     l=8     ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long pair, degenerated
XRDG    tail1  tail2  vss         sky130_fd_pr__res_high_po_0p35 l=730  $ 0.8 Mohm cuts OTA Gm to about 2 uS
XMP1    oa     oa     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=6.8   l=8     ad=1.972 as=1.972 pd=14.18 ps=14.18  $ Vsg matched to the reference units
XMP2    g      oa     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=6.8   l=8     ad=1.972 as=1.972 pd=14.18 ps=14.18  $ Vsg matched to the reference units

* compensation
XCG     g      vdd                sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF holds g near vdd at power-up
XRZ     g      gz     vss         sky130_fd_pr__res_high_po_0p35 l=800  $ 0.88 Mohm moves the zero into the left half plane
XCC     gz     x                  sky130_fd_pr__cap_mim_m3_1 w=49.5 l=49.5  $ 5 pF Miller capacitor, Rz Cc of 4.4 us for start-up within 50 us

* idle hold of the reference node
* While ib is off no phase runs and leakage lifts x toward vdd, and the loop
* then pulls x far below vref on its way back after en, its slowest start. A
* weak pull-up against a mirror of ib holds x at vss until ib flows.
XMKP1   kp     vss    vdd    vdd   sky130_fd_pr__pfet_01v8    w=0.42  l=20    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, two in series
XMKP2   k      vss    kp     vdd   sky130_fd_pr__pfet_01v8    w=0.42  l=20    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN    k      ib     vss    vss   sky130_fd_pr__nfet_01v8    w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4x the ib diode, wins once ib flows
XMKX    x      k      vss    vss   sky130_fd_pr__nfet_01v8    w=0.42  l=4     ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds x low while k is high

* reference mirror, ten units
XMR     a      g      vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8     ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=10 m=10  $ 10 units, moderate inversion
XMC     x      vc     a      vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=10 m=10  $ 10 units, cascodes

* switched capacitor, one unit per phase
* Two units against ten mirror units and 48 ramp units give a slope of
* vref f / 240, 1.25 mV/us at 1.2 V and 250 kHz.
XSA1    x      p1     ca     vss   sky130_fd_pr__nfet_01v8    w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.5 for low off leakage
XSA2    x      p1b    ca     vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ passes 1.2 V at ss
XSA3    ca     p2     vss    vss   sky130_fd_pr__nfet_01v8    w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ discharge
XSB1    x      p2     cb     vss   sky130_fd_pr__nfet_01v8    w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.5 for low off leakage
XSB2    x      p2b    cb     vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ passes 1.2 V at ss
XSB3    cb     p1     vss    vss   sky130_fd_pr__nfet_01v8    w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ discharge
XCSA    ca     vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCSB    cb     vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCF     x      vss                sky130_fd_pr__cap_mim_m3_1 w=55 l=55  $ 6 pF, small so that an overshoot at power-up decays fast

* output unit, cascode gate parked at vdd in reset
* Switching the cascode off in reset keeps the ramp current out of vstart, whose
* divider would otherwise shift the start level by several mV.
XMR0    ao     g      vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8     ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit
XMC0    vramp  cg     ao     vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cascode unit
XSCN    cg     rrstb  vc     vss   sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, passes vc
XSCP    cg     rrst   vc     vdd   sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, passes vc
XSCU    cg     rrstb  vdd    vdd   sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, parks cg at vdd

* ramp capacitor, 48 units
XCR1    vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR2    vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR3    vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR4    vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR5    vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR6    vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR7    vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR8    vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR9    vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR10   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR11   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR12   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR13   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR14   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR15   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR16   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR17   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR18   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR19   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR20   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR21   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR22   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR23   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR24   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR25   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR26   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR27   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR28   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR29   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR30   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR31   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR32   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR33   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR34   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR35   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR36   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR37   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR38   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR39   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR40   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR41   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR42   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR43   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR44   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR45   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR46   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR47   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell
XCR48   vramp  vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ unit cell

* reset to vstart
XMRS    vramp  rrst   vstart vss   sky130_fd_pr__nfet_01v8    w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ narrow for low junction leakage
.ends
