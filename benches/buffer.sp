output buffer duty cycle at 650 MHz, inputs of 40 and 60 percent

.param per=1.538462n

vdd vdd 0 {vdd}
vsrc vsrc 0 {vdd}
ven ring_en 0 pwl(0 0 2n 0 2.05n {vdd})

* bias starts in the operating point; ib_cmp, an identical 10 uA sink, feeds the second instance
xbias vdd 0 vdd vlo vmid vhi vcm vcmp vcmn vdd vdd vdd ib2 ib1 bias_ready bias

* ring tap, 40 percent
* the kit buffer stretches the high time by about 28 ps, so each source pulse is that much shorter
va src40 0 pulse(0 {vdd} 0 50p 50p {0.4*per-78p} {per})
xba src40 0 0 vsrc vsrc in40 sky130_fd_sc_hd__buf_2
vp1 vdd vp1 0
xdut1 vp1 0 in40 ring_en ib1 clk_p1 clk_n1 outbuf
xlp1 clk_p1 0 0 vp1 vp1 o1 sky130_fd_sc_hd__clkbuf_8
xln1 clk_n1 0 0 vp1 vp1 o2 sky130_fd_sc_hd__clkbuf_8
cp1 clk_p1 0 50f
cn1 clk_n1 0 50f

* ring tap, 60 percent
vb src60 0 pulse(0 {vdd} 0 50p 50p {0.6*per-78p} {per})
xbb src60 0 0 vsrc vsrc in60 sky130_fd_sc_hd__buf_2
vp2 vdd vp2 0
xdut2 vp2 0 in60 ring_en ib2 clk_p2 clk_n2 outbuf
xlp2 clk_p2 0 0 vp2 vp2 o3 sky130_fd_sc_hd__clkbuf_8
xln2 clk_n2 0 0 vp2 vp2 o4 sky130_fd_sc_hd__clkbuf_8
cp2 clk_p2 0 50f
cn2 clk_n2 0 50f

.control
tran 1p 75n 0 20p
let steps = length(time)
print steps
linearize v(vdd) i(vp1) i(vp2) v(in40) v(clk_p1) v(clk_n1) v(in60) v(clk_p2) v(clk_n2)
let half = v(vdd)[0] / 2
* last ten periods
let win = time ge 59.61538e-9
let input_duty_pct = 100 * mean((v(in40) gt half) * win) / mean(win)
print input_duty_pct
let input_duty_pct = 100 * mean((v(in60) gt half) * win) / mean(win)
print input_duty_pct
let duty_pct = 100 * mean((v(clk_p1) gt half) * win) / mean(win)
print duty_pct
let duty_pct = 100 * mean((v(clk_n1) gt half) * win) / mean(win)
print duty_pct
let duty_pct = 100 * mean((v(clk_p2) gt half) * win) / mean(win)
print duty_pct
let duty_pct = 100 * mean((v(clk_n2) gt half) * win) / mean(win)
print duty_pct
let power_mw = 1000 * v(vdd)[0] * mean(i(vp1) * win) / mean(win)
print power_mw
let power_mw = 1000 * v(vdd)[0] * mean(i(vp2) * win) / mean(win)
print power_mw
rusage all
.endc
