div count and first edge
* four dividers at n = 10 to 13 share one clock: first edge and one period at the top frequency, then at 300 MHz
* the supply tells the corners apart, so it picks the top frequency: 1.3 GHz at 1.71 V (ss), 1.75 GHz at 1.89 V (ff), 1.5 GHz otherwise
* reset is released on a rising clock edge, half a period from the retiming edge

.option klu
.param fclk = {vdd < 1.75 ? 1.3e9 : vdd > 1.85 ? 1.75e9 : 1.5e9}
.param trel = {0.5n + 3 / fclk}

vsup vdd 0 {vdd}
vlow lo 0 0

* clock and reset through kit buffers
vck cksrc 0 pulse(0 {vdd} 0.5n 50p 50p {0.5 / fclk - 50p} {1 / fclk})
xbck cksrc 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2
vrst rstsrc 0 pwl(0 {vdd} {trel} {vdd} {trel + 50p} 0)
xbrst rstsrc 0 0 vdd vdd div_rst sky130_fd_sc_hd__buf_1

xd10 vdd 0 clk lo vdd lo div_rst fb10 fbq10 div
xd11 vdd 0 clk lo vdd vdd div_rst fb11 fbq11 div
xd12 vdd 0 clk vdd lo lo div_rst fb12 fbq12 div
xd13 vdd 0 clk vdd lo vdd div_rst fb13 fbq13 div

* detector clock pin and counter synchroniser
xl10 fb10 vdd vdd 0 0 vdd vdd q10 sky130_fd_sc_hd__dfrtp_1
xl11 fb11 vdd vdd 0 0 vdd vdd q11 sky130_fd_sc_hd__dfrtp_1
xl12 fb12 vdd vdd 0 0 vdd vdd q12 sky130_fd_sc_hd__dfrtp_1
xl13 fb13 vdd vdd 0 0 vdd vdd q13 sky130_fd_sc_hd__dfrtp_1
cq10 fbq10 0 2f
cq11 fbq11 0 2f
cq12 fbq12 0 2f
cq13 fbq13 0 2f

.control
* figures cross from one transient to the next as shell variables, since vectors stay in their own plot
set nfail = 0
set worst = 0
set points = 0

* a step limit of a tenth of the clock period is enough for a count, since a wrong count is a whole
* period off and the edges are left to the step control
foreach run 1 2
  if $run = 1
    set tag = ftop
    op
    let tclk = 1 / 1.5e9
    if v(vdd) < 1.75
      let tclk = 1 / 1.3e9
    end
    if v(vdd) > 1.85
      let tclk = 1 / 1.75e9
    end
    set period = "$&tclk"
  else
    set tag = f300
    alterparam fclk = 300e6
    reset
    set period = 3.33333333e-9
  end
  let trelease = -1
  let edge1 = -1
  let tclk = $period
  let tstop = 0.5e-9 + 32 * tclk
  let tmax = tclk / 10
  tran 5p $&tstop 0 $&tmax
  let half = v(vdd)[0] / 2
  let tclk = $period
  let nf = $nfail
  let worst_ps = $worst
  let npoints = $points + length(time)
  if $run = 1
    meas tran trelease when v(div_rst)=$&half fall=1
    meas tran edge1 when v(fb13)=$&half rise=1
    if trelease < 0
      let nf = nf + 1
    end
    if edge1 < 0
      let nf = nf + 1
    end
    let first_edge_ns = (edge1 - trelease) * 1e9
    let first_edge_periods = (edge1 - trelease) / tclk
    let ftop_mhz = 1e-6 / tclk
  end
  foreach n 10 11 12 13
    let edge1 = -1
    let edge2 = -1
    meas tran edge1 when v(fb$n)=$&half rise=1
    meas tran edge2 when v(fb$n)=$&half rise=2
    let errmax = abs(edge2 - edge1 - $n * tclk)
    if edge1 < 0
      let errmax = tclk
    end
    if edge2 < 0
      let errmax = tclk
    end
    * a wrong count is off by a whole clock period, and interpolation by a few picoseconds
    if errmax > tclk / 4
      let nf = nf + 1
    end
    if errmax > worst_ps * 1e-12
      let worst_ps = errmax * 1e12
    end
    let ratio = (edge2 - edge1) / tclk
    echo "ratio_N{$n}_{$tag} = $&ratio"
  end
  set nfail = "$&nf"
  set worst = "$&worst_ps"
  set points = "$&npoints"
  if $run = 1
    set ftop = "$&ftop_mhz"
    set first_ns = "$&first_edge_ns"
    set first_periods = "$&first_edge_periods"
  end
end

echo "count_errors = $nfail"
echo "period_error_max_ps = $worst"
echo "ftop_mhz = $ftop"
echo "first_edge_ns = $first_ns"
echo "first_edge_periods = $first_periods"
echo "steps = $points"
rusage all
.endc

.end
