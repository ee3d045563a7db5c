model_ramp  ramp voltage against time for the channel model
*==============================================================================
* model_ramp.sp  one ramp after power-up, loaded by its comparator
*==============================================================================
* The model command puts the corner's models and the sign-off netlist ahead
* of this body and reads model_ramp.raw.

*------------------------------------------------------------------------------
* Supplies, rising over 10 us
*------------------------------------------------------------------------------
vsup   vsup   0  pwl(0 0 10u {vdd})
vdd1   vdd1   vsup 0
vdd3   vdd3   vsup 0
vdd4   vdd4   vsup 0
vdd5   vdd5   vsup 0

*------------------------------------------------------------------------------
* Bias, start level and reference load from the bias generator
*------------------------------------------------------------------------------
* The reference comes through 100 ohm as in the channel, where the
* generator's divider current lowers it, and the ramp's slope, by about 1 mV.
vrefs  vrefs  0  pwl(0 0 10u {vref})
rref   vrefs  vref 100
ven    ens    0  pwl(0 0 10u {vdd})
ren    ens    en   1k
xbias  vdd5   0 en vref ibg ib1 ib3 vcm vstart bias_gen
xlg    ibg    ibg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

*------------------------------------------------------------------------------
* Clocks and controls through kit buffers
*------------------------------------------------------------------------------
* The ramp is released on a rising clock edge at 68 us, as at cycle 18 of a
* conversion, and the latch clock marks every falling edge after it.
vp1    p1s    0  pulse(0 {vdd} 0.5u 5n 5n 995n 4u)
vp1b   p1bs   0  pulse({vdd} 0 0.5u 5n 5n 995n 4u)
vp2    p2s    0  pulse(0 {vdd} 2.5u 5n 5n 995n 4u)
vp2b   p2bs   0  pulse({vdd} 0 2.5u 5n 5n 995n 4u)
vrr    rrs    0  pwl(0 {vdd} 68u {vdd} 68.005u 0)
vrrb   rrbs   0  pwl(0 0 68u 0 68.005u {vdd})
vclk   clks   0  pulse(0 {vdd} 0 5n 5n 495n 1u)
xbp1   p1s    0 0 vdd4 vdd4 p1    sky130_fd_sc_hd__buf_2
xbp1b  p1bs   0 0 vdd4 vdd4 p1b   sky130_fd_sc_hd__buf_2
xbp2   p2s    0 0 vdd4 vdd4 p2    sky130_fd_sc_hd__buf_2
xbp2b  p2bs   0 0 vdd4 vdd4 p2b   sky130_fd_sc_hd__buf_2
xbrr   rrs    0 0 vdd4 vdd4 rrst  sky130_fd_sc_hd__buf_2
xbrrb  rrbs   0 0 vdd4 vdd4 rrstb sky130_fd_sc_hd__buf_2
xlat   clks   rrst 0 0 vdd4 vdd4 lat sky130_fd_sc_hd__nor2_1

*------------------------------------------------------------------------------
* Ramp, loaded by a comparator holding 0.16 V
*------------------------------------------------------------------------------
* The comparator's latch is left unclocked. Its kicks on the ramp last a few
* nanoseconds and the table is read between them; clocked, it moved the
* decisions' ramp values by at most 0.013 mV at tt (0.01 LSB) and made the
* run 70% longer.
xramp  vdd1 0 ib1 vref vstart p1 p1b p2 p2b rrst rrstb vramp ramp
vinp   inps   0  0.58
vinn   inns   0  0.42
rinp   inps   inp 1k
rinn   inns   inn 1k
xcomp  vdd3 0 ib3 inp inn vramp vstart 0 out comparator

.control
set num_threads=1
option klu
save vramp vstart lat rrst
tran 0.1u 326u
write model_ramp.raw vramp vstart lat rrst
.endc
.end
