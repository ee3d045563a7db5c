ramp_loop  ramp reference loop phase margin from a step with the clock running
*==============================================================================
* ramp_loop.sp  reference loop overshoot and phase margin
*==============================================================================
.include ../circuits/ramp.spice

*------------------------------------------------------------------------------
* supply, bias and reference
*------------------------------------------------------------------------------
vdd    vdd    0  {vdd}
iib    vdd    ib 1u
vrefs  vrefs  0  pwl(0 1.2 200u 1.2 200.005u 1.212)
rref   vrefs  vref 1k
xdv1   vref   vcm   0 sky130_fd_pr__res_high_po_0p35 l=326
xdv2   vcm    vstart 0 sky130_fd_pr__res_high_po_0p35 l=37.3
xdv3   vstart 0     0 sky130_fd_pr__res_high_po_0p35 l=196

*------------------------------------------------------------------------------
* clocks through 1 kohm, 5 ns edges, ramp held in reset
*------------------------------------------------------------------------------
vp1    p1s    0  pulse(0 {vdd} 0.5u 5n 5n 995n 4u)
vp1b   p1bs   0  pulse({vdd} 0 0.5u 5n 5n 995n 4u)
vp2    p2s    0  pulse(0 {vdd} 2.5u 5n 5n 995n 4u)
vp2b   p2bs   0  pulse({vdd} 0 2.5u 5n 5n 995n 4u)
rp1    p1s    p1   1k
rp1b   p1bs   p1b  1k
rp2    p2s    p2   1k
rp2b   p2bs   p2b  1k
vrr    rrs    0  {vdd}
rrr    rrs    rrst  1k
rrrb   0      rrstb 1k

xramp  vdd 0 ib vref vstart p1 p1b p2 p2b rrst rrstb vramp ramp

.control
set num_threads=1
save v(xramp.x)
tran 0.05u 400u

* average over the 4 us clock pattern
linearize v(xramp.x)
let n = length(time)
let w = 80
let sg = integ(v(xramp.x))
let gavg = (sg[w, n - 1] - sg[0, n - 1 - w])/4e-6
let tavg = time[w, n - 1]

* overshoot of the averaged reference node after the step at 200 us
let k0 = 3950 - w
let k1 = 4010 - w
let k2 = 7600 - w
let k3 = n - 1 - w
let g0 = mean(gavg[k0, k0 + 40])
let g1 = mean(gavg[k2, k3])
let excursion = vecmax(gavg[k1, k3] - g1)
let overshoot_pct = 100*excursion/(g1 - g0)
let os = overshoot_pct/100
if os < 1e-4
  let os = 1e-4
end
let zeta = -ln(os)/sqrt(pi*pi + ln(os)*ln(os))
let pm_deg = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
print g0 g1 overshoot_pct pm_deg
.endc
.end
