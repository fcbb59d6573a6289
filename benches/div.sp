div count and first edge
* four dividers at n = 10 to 13 share one clock: first edge at 650 MHz, then two periods each at the top frequency and at 300 MHz
* reset is released on a rising clock edge, half a period from the retiming edge

.option klu
.param fclk = 650e6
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

* first edge at 650 MHz, n = 13
tran 5p 30n 0 50p
let half = v(vdd)[0] / 2
let tclk = 1 / 650e6
meas tran trelease when v(div_rst)=$&half fall=1
meas tran edge1 when v(fb13)=$&half rise=1
let first_edge_ns = (edge1 - trelease) * 1e9
let first_edge_periods = (edge1 - trelease) / tclk
set first_ns = "$&first_edge_ns"
set first_periods = "$&first_edge_periods"

* count at the top frequency, then at 300 MHz
foreach run 1 2
  if $run = 1
    set tag = ftop
    if half < 0.875
      alterparam fclk = 1.2e9
      set fnow = 1.2e9
      let tstop = 0.5e-9 + 44 / 1.2e9
    else
      if half > 0.925
        alterparam fclk = 1.6e9
        set fnow = 1.6e9
        let tstop = 0.5e-9 + 44 / 1.6e9
      else
        alterparam fclk = 1.4e9
        set fnow = 1.4e9
        let tstop = 0.5e-9 + 44 / 1.4e9
      end
    end
  else
    set tag = f300
    alterparam fclk = 300e6
    set fnow = 300e6
    let tstop = 0.5e-9 + 44 / 300e6
  end
  reset
  tran 5p $&tstop 0 25p
  let half = v(vdd)[0] / 2
  let tclk = 1 / $fnow
  let nf = $nfail
  let worst_ps = $worst
  foreach n 10 11 12 13
    meas tran edge1 when v(fb$n)=$&half rise=1
    meas tran edge2 when v(fb$n)=$&half rise=2
    meas tran edge3 when v(fb$n)=$&half rise=3
    let count = $n * tclk
    let err1 = abs(edge2 - edge1 - count)
    let err2 = abs(edge3 - edge2 - count)
    let errmax = (err1 + err2 + abs(err1 - err2)) / 2
    if errmax > 5e-12
      let nf = nf + 1
    end
    if errmax > worst_ps * 1e-12
      let worst_ps = errmax * 1e12
    end
    let ratio = (edge3 - edge1) / (2 * tclk)
    echo "ratio_N{$n}_{$tag} = $&ratio"
  end
  set nfail = "$&nf"
  set worst = "$&worst_ps"
  if $run = 1
    let ftop_mhz = 1e-6 / tclk
    set ftop = "$&ftop_mhz"
  end
end

let div_ok = 0
if $nfail = 0
  let div_ok = 1
end
echo "div_ok = $&div_ok"
echo "period_error_max_ps = $worst"
echo "ftop_mhz = $ftop"
echo "first_edge_ns = $first_ns"
echo "first_edge_periods = $first_periods"
.endc

.end
