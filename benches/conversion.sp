cabslopetherm one wide conversion from power-up
*============================================================================
* conversion.sp  first wide conversion after supply and en rise
*============================================================================
.include ../circuits/cabslopetherm.spice

*============================================================================
* Supplies and reference
*============================================================================
* Supply, reference and en rise together from discharged capacitors.
vsup  vdd 0 pwl(0 0 10u {vdd})
vvref vref_src 0 pwl(0 0 10u {vref})
rvref vref_src vref 100
ven   en_src 0 pwl(0 0 10u {vdd})
ren   en_src en 1k

*============================================================================
* Logic inputs
*============================================================================
vclk   clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk   clk_src clk 100
vrst   rst_src 0 pwl(0 0 5u 0 5.005u {vdd})
rrst   rst_src rst_n 1k
vstart start_src 0 pwl(0 0 50u 0 50.005u {vdd} 52u {vdd} 52.005u 0)
rstart start_src start 1k
vlow   low 0 0
rfine  low fine_in 1k
rtrim4 low trim4 1k
rtrim3 low trim3 1k
rtrim2 low trim2 1k
rtrim1 low trim1 1k
rtrim0 low trim0 1k
roff7  low offset7 1k
roff6  low offset6 1k
roff5  low offset5 1k
roff4  low offset4 1k
roff3  low offset3 1k
roff2  low offset2 1k
roff1  low offset1 1k
roff0  low offset0 1k

xdut vdd 0 vref en clk rst_n start fine_in trim4 trim3 trim2 trim1 trim0
+ offset7 offset6 offset5 offset4 offset3 offset2 offset1 offset0
+ code7 code6 code5 code4 code3 code2 code1 code0 done cabslopetherm

cl7 code7 0 50f
cl6 code6 0 50f
cl5 code5 0 50f
cl4 code4 0 50f
cl3 code3 0 50f
cl2 code2 0 50f
cl1 code1 0 50f
cl0 code0 0 50f
cld done  0 50f

.control
set num_threads=1
option klu
save v(done) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.vop) v(xdut.von) i(vsup) v(start) v(vdd) v(xdut.smpe) v(xdut.smp) v(xdut.vptat) v(xdut.vctat)

* The conversion ends early once the comparator trips, so the transient is
* paused at done and carried on only as far as the code is read.
stop when v(done) > 0.9
tran 20n 334u 0 100n uic
let read_until = time[length(time) - 1] + 1.2u
delete all
stop when time > $&read_until
resume

* Conversion time and power
meas tran t_start when v(start)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
let time_us = (t_done - t_start) * 1e6
print time_us
meas tran supply find v(vdd) at=40u
meas tran charge integ i(vsup) from=$&t_start to=$&t_done
let power_mw = -charge / (t_done - t_start) * supply * 1e3
print power_mw

* End of sampling
* The conversion waits 0 to 3 clocks for the refresh pattern, so the phase
* edges are found on the waveforms.
meas tran t_smpe when v(xdut.smpe)=0.9 fall=1 td=$&t_start
meas tran t_smp when v(xdut.smp)=0.9 fall=1 td=$&t_start
let t_cycle17 = t_smp + 8.4u

* Output common mode at cycle 17
meas tran vop17 find v(xdut.vop) at=$&t_cycle17
meas tran von17 find v(xdut.von) at=$&t_cycle17
let vcm17 = (vop17 + von17) / 2
print vcm17

* Sampling settling of vptat - vctat
* The summing nodes float from the smpe edge on, so their charge, and the
* sample, is fixed there, half a clock before the input switches open. The
* pair is read 2 ns before smpe falls through 0.9 V, ahead of the edge's own
* kick, and against its value at the end of cycle 17, when the plates have
* been off it for eight cycles. The value 2 ns before smp falls is printed
* beside it, after the pair has taken the smpe edge's kick.
let pair = v(xdut.vptat) - v(xdut.vctat)
let t_sampled = t_smpe - 2n
let t_switched = t_smp - 2n
meas tran pair_sampled find pair at=$&t_sampled
meas tran pair_switched find pair at=$&t_switched
meas tran pair_settled find pair at=$&t_cycle17
let settle_uv = abs(pair_sampled - pair_settled) * 1e6
let settle_smp_uv = abs(pair_switched - pair_settled) * 1e6
print settle_uv settle_smp_uv

* Code after done
let t_read = t_done + 1u
meas tran b7 find v(code7) at=$&t_read
meas tran b6 find v(code6) at=$&t_read
meas tran b5 find v(code5) at=$&t_read
meas tran b4 find v(code4) at=$&t_read
meas tran b3 find v(code3) at=$&t_read
meas tran b2 find v(code2) at=$&t_read
meas tran b1 find v(code1) at=$&t_read
meas tran b0 find v(code0) at=$&t_read
let code = 128*(b7 gt 0.9) + 64*(b6 gt 0.9) + 32*(b5 gt 0.9) + 16*(b4 gt 0.9) + 8*(b3 gt 0.9) + 4*(b2 gt 0.9) + 2*(b1 gt 0.9) + (b0 gt 0.9)
print code
.endc
.end
