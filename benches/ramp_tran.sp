ramp_tran  ramp slope, end level, linearity and leakage
*==============================================================================
* ramp_tran.sp  ramp transient from power-up through one ramp
*==============================================================================
.include ../circuits/ramp.spice
.include ../circuits/comparator.spice

*------------------------------------------------------------------------------
* supplies, rising over 10 us
*------------------------------------------------------------------------------
vsup   vsup   0  pwl(0 0 10u {vdd})
vdd1   vdd1   vsup 0
vdd2   vdd2   vsup 0
vdd3   vdd3   vsup 0
iib1   vdd1   ib1  pwl(0 0 10u 1u)
iib2   vdd2   ib2  pwl(0 0 10u 1u)
iib3   vdd3   ib3  pwl(0 0 10u 1u)

*------------------------------------------------------------------------------
* reference and start level as the bias generator makes them
*------------------------------------------------------------------------------
vrefs  vrefs  0  pwl(0 0 10u 1.2)
rref   vrefs  vref 1k
xdv1   vref   vcm   0 sky130_fd_pr__res_high_po_0p35 l=326
xdv2   vcm    vstart 0 sky130_fd_pr__res_high_po_0p35 l=37.3
xdv3   vstart 0     0 sky130_fd_pr__res_high_po_0p35 l=196

*------------------------------------------------------------------------------
* clocks and controls through kit buffers on the rising supply
*------------------------------------------------------------------------------
vdd4   vdd4   vsup 0
vp1    p1s    0  pulse(0 {vdd} 0.5u 5n 5n 995n 4u)
vp1b   p1bs   0  pulse({vdd} 0 0.5u 5n 5n 995n 4u)
vp2    p2s    0  pulse(0 {vdd} 2.5u 5n 5n 995n 4u)
vp2b   p2bs   0  pulse({vdd} 0 2.5u 5n 5n 995n 4u)
vrr    rrs    0  pwl(0 {vdd} 68u {vdd} 68.005u 0 324u 0 324.005u {vdd})
vrrb   rrbs   0  pwl(0 0 68u 0 68.005u {vdd} 324u {vdd} 324.005u 0)
vclk   clks   0  pulse(0 {vdd} 0 5n 5n 495n 1u)
xbp1   p1s    0 0 vdd4 vdd4 p1    sky130_fd_sc_hd__buf_2
xbp1b  p1bs   0 0 vdd4 vdd4 p1b   sky130_fd_sc_hd__buf_2
xbp2   p2s    0 0 vdd4 vdd4 p2    sky130_fd_sc_hd__buf_2
xbp2b  p2bs   0 0 vdd4 vdd4 p2b   sky130_fd_sc_hd__buf_2
xbrr   rrs    0 0 vdd4 vdd4 rrst  sky130_fd_sc_hd__buf_2
xbrrb  rrbs   0 0 vdd4 vdd4 rrstb sky130_fd_sc_hd__buf_2
* latch clock gated by the ramp reset, as in the channel
xlat   clks   rrst 0 0 vdd4 vdd4 lat sky130_fd_sc_hd__nor2_1

*------------------------------------------------------------------------------
* ramp under test, and a copy with the clocks stopped for leakage
*------------------------------------------------------------------------------
xramp  vdd1 0 ib1 vref vstart p1 p1b p2 p2b rrst rrstb vramp ramp
xleak  vdd2 0 ib2 vref vstart 0 vdd2 0 vdd2 rrst rrstb vleak ramp

* comparator inputs held at 0.16 V differential
vinp   inps   0  0.58
vinn   inns   0  0.42
rinp   inps   inp 1k
rinn   inns   inn 1k
xcomp  vdd3 0 ib3 inp inn vramp vstart lat out comparator
xload  vdd3 0 ib3 inp inn vleak vstart lat outl comparator

.control
set num_threads=1
option klu
save vramp vleak vstart v(xramp.x) i(vdd1)
+ @m.xleak.xmc0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xramp.xmc0.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.1u 326u

* slope over the middle of the ramp
meas tran va find v(vramp) at=132u
meas tran vb find v(vramp) at=260u
let slope_mv_us = 1e3*(vb - va)/128
meas tran v_end find v(vramp) at=324u
meas tran v_start find v(vramp) at=67u
meas tran v_vstart find v(vstart) at=67u

* leakage, from the copy with the clocks stopped
* The output unit still carries its own subthreshold current there, which in
* operation is part of the mirrored current, so it is taken out by its drain current.
meas tran la find v(vleak) at=118u
meas tran lb find v(vleak) at=318u
meas tran iunit_off avg @m.xleak.xmc0.msky130_fd_pr__pfet_01v8_lvt[id] from=118u to=318u
meas tran iunit_on avg @m.xramp.xmc0.msky130_fd_pr__pfet_01v8_lvt[id] from=118u to=318u
let leak_pct = 100*(((lb - la)/200)*1e3/slope_mv_us - iunit_off/iunit_on)
let leak_abs_pct = abs(leak_pct)

* supply current over the ramp
meas tran iavg avg i(vdd1) from=68u to=324u
let i_ramp_ua = -1e6*iavg

* settling of the reference node after power-up
meas tran x50 avg v(xramp.x) from=46u to=50u
meas tran xend avg v(xramp.x) from=316u to=320u
let settle_err_pct = 100*(x50 - xend)/xend

print slope_mv_us v_end v_start v_vstart leak_pct leak_abs_pct i_ramp_ua settle_err_pct

* linearity, peak deviation from the least-squares line
linearize vramp
let t = time[720,3240]
let y = vramp[720,3240]
let tm = mean(t)
let ym = mean(y)
let b = mean((t - tm)*(y - ym))/mean((t - tm)*(t - tm))
let ramp_inl_mv = 1e3*vecmax(abs(y - ym - b*(t - tm)))

print ramp_inl_mv
.endc
.end
