cabslopetherm wide conversion aborted by en falling in the ramp
*============================================================================
* abort.sp  en falling in mid-conversion gives no done
*============================================================================
.include ../circuits/cabslopetherm.spice

*============================================================================
* Supplies and reference
*============================================================================
* en falls 25 clocks after start, early in the ramp of a code near 112 at tt.
vsup  vdd 0 pwl(0 0 10u {vdd})
vvref vref_src 0 pwl(0 0 10u {vref})
rvref vref_src vref 100
ven   en_src 0 pwl(0 0 10u {vdd} 75u {vdd} 75.005u 0)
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
save v(done) v(start) v(en) i(vsup) v(xdut.rst) v(xdut.smpe) v(xdut.amp) v(xdut.rrst) v(xdut.preb)

* The latest done of a conversion comes 278.5 us after start (three clocks
* for the refresh pattern and 275 of conversion), so the run ends 281 us
* after it.
tran 20n 331u 0 100n uic

* Start and en edges
meas tran t_start when v(start)=0.9 rise=1
meas tran t_en_fall when v(en)=0.9 fall=1
let en_fall_us = (t_en_fall - t_start) * 1e6
print en_fall_us

* Ramp running as en falls
meas tran t_release when v(xdut.rrst)=0.9 fall=1 td=$&t_start
let ramp_cycles_at_abort = floor((t_en_fall - t_release) * 1e6)
print ramp_cycles_at_abort

* Rising edges of done after start
* Counted on every point of the run with vector arithmetic, so the figure
* never rests on a measure that could fail and keep an earlier value.
let done_high = v(done) gt 0.9
let points = length(done_high)
let later = time[1,points - 1]
let done_step = (done_high[1,points - 1] - done_high[0,points - 2]) gt 0.5
let done_rises = floor(mean(done_step * (later gt t_start)) * (points - 1) + 0.5)
print done_rises

* Phases and supply current after the abort
let t_after = t_en_fall + 3u
meas tran rst_after find v(xdut.rst) at=$&t_after
meas tran rrst_after find v(xdut.rrst) at=$&t_after
meas tran amp_after find v(xdut.amp) at=$&t_after
meas tran smpe_after find v(xdut.smpe) at=$&t_after
meas tran preb_after find v(xdut.preb) at=$&t_after
let phases_at_reset = (rst_after gt 0.9) * (rrst_after gt 0.9) * (amp_after lt 0.9) * (smpe_after lt 0.9) * (preb_after lt 0.9)
print phases_at_reset
let t_idle = t_en_fall + 100u
meas tran idle_current avg i(vsup) from=$&t_idle to=330u
let idle_ua = -idle_current * 1e6
print idle_ua
.endc
.end
