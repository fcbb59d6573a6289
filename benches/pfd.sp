pfd phase sweep
* fb steps from 12 ns lead to 12 ns lag of ref, one phase error a reference cycle

.option klu
* a tight truncation error limit resolves the edges as a 25 ps step limit does, so the step limit
* only bounds the quiet part of each cycle
.option trtol=2

vsup vdd 0 {vdd}

* stimulus through kit buffers
vref refsrc 0 pulse(0 {vdd} 30n 50p 50p 9.95n 20n)
xbref refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_1
* fb rises at 30 ns + k 20 ns + err(k), with err as listed in the control block
vfb fbsrc 0 pwl(0 0
+ 30n 0 30.05n {vdd} 32n {vdd} 32.05n 0
+ 50n 0 50.05n {vdd} 52n {vdd} 52.05n 0
+ 58n 0 58.05n {vdd} 60n {vdd} 60.05n 0
+ 79n 0 79.05n {vdd} 81n {vdd} 81.05n 0
+ 99.4n 0 99.45n {vdd} 101.4n {vdd} 101.45n 0
+ 119.6n 0 119.65n {vdd} 121.6n {vdd} 121.65n 0
+ 139.7n 0 139.75n {vdd} 141.7n {vdd} 141.75n 0
+ 159.8n 0 159.85n {vdd} 161.8n {vdd} 161.85n 0
+ 179.9n 0 179.95n {vdd} 181.9n {vdd} 181.95n 0
+ 200n 0 200.05n {vdd} 202n {vdd} 202.05n 0
+ 220.1n 0 220.15n {vdd} 222.1n {vdd} 222.15n 0
+ 240.2n 0 240.25n {vdd} 242.2n {vdd} 242.25n 0
+ 260.4n 0 260.45n {vdd} 262.4n {vdd} 262.45n 0
+ 280.6n 0 280.65n {vdd} 282.6n {vdd} 282.65n 0
+ 301n 0 301.05n {vdd} 303n {vdd} 303.05n 0
+ 322n 0 322.05n {vdd} 324n {vdd} 324.05n 0
+ 344n 0 344.05n {vdd} 346n {vdd} 346.05n 0
+ 366n 0 366.05n {vdd} 368n {vdd} 368.05n 0
+ 387n 0 387.05n {vdd} 389n {vdd} 389.05n 0
+ 408n 0 408.05n {vdd} 410n {vdd} 410.05n 0
+ 428.4n 0 428.45n {vdd} 430.4n {vdd} 430.45n 0
+ 448.5n 0 448.55n {vdd} 450.5n {vdd} 450.55n 0
+ 468.6n 0 468.65n {vdd} 470.6n {vdd} 470.65n 0
+ 488.7n 0 488.75n {vdd} 490.7n {vdd} 490.75n 0
+ 508.8n 0 508.85n {vdd} 510.8n {vdd} 510.85n 0
+ 528.9n 0 528.95n {vdd} 530.9n {vdd} 530.95n 0
+ 549n 0 549.05n {vdd} 551n {vdd} 551.05n 0
+ 569.1n 0 569.15n {vdd} 571.1n {vdd} 571.15n 0
+ 589.2n 0 589.25n {vdd} 591.2n {vdd} 591.25n 0
+ 609.3n 0 609.35n {vdd} 611.3n {vdd} 611.35n 0
+ 629.4n 0 629.45n {vdd} 631.4n {vdd} 631.45n 0
+ 649.5n 0 649.55n {vdd} 651.5n {vdd} 651.55n 0
+ 669.7n 0 669.75n {vdd} 671.7n {vdd} 671.75n 0
+ 689.9n 0 689.95n {vdd} 691.9n {vdd} 691.95n 0
+ 709.95n 0 710n {vdd} 711.95n {vdd} 712n 0
+ 730n 0 730.05n {vdd} 732n {vdd} 732.05n 0
+ 750n 0 750.05n {vdd} 752n {vdd} 752.05n 0
+ 770.05n 0 770.1n {vdd} 772.05n {vdd} 772.1n 0
+ 790.1n 0 790.15n {vdd} 792.1n {vdd} 792.15n 0
+ 810.3n 0 810.35n {vdd} 812.3n {vdd} 812.35n 0
+ 830.5n 0 830.55n {vdd} 832.5n {vdd} 832.55n 0
+ 850.6n 0 850.65n {vdd} 852.6n {vdd} 852.65n 0
+ 870.7n 0 870.75n {vdd} 872.7n {vdd} 872.75n 0
+ 890.8n 0 890.85n {vdd} 892.8n {vdd} 892.85n 0
+ 910.9n 0 910.95n {vdd} 912.9n {vdd} 912.95n 0
+ 931n 0 931.05n {vdd} 933n {vdd} 933.05n 0
+ 951.1n 0 951.15n {vdd} 953.1n {vdd} 953.15n 0
+ 971.2n 0 971.25n {vdd} 973.2n {vdd} 973.25n 0
+ 991.3n 0 991.35n {vdd} 993.3n {vdd} 993.35n 0
+ 1011.4n 0 1011.45n {vdd} 1013.4n {vdd} 1013.45n 0
+ 1031.5n 0 1031.55n {vdd} 1033.5n {vdd} 1033.55n 0
+ 1051.6n 0 1051.65n {vdd} 1053.6n {vdd} 1053.65n 0
+ 1072n 0 1072.05n {vdd} 1074n {vdd} 1074.05n 0
+ 1093n 0 1093.05n {vdd} 1095n {vdd} 1095.05n 0
+ 1114n 0 1114.05n {vdd} 1116n {vdd} 1116.05n 0
+ 1136n 0 1136.05n {vdd} 1138n {vdd} 1138.05n 0
+ 1158n 0 1158.05n {vdd} 1160n {vdd} 1160.05n 0
+ 1179n 0 1179.05n {vdd} 1181n {vdd} 1181.05n 0
+ 1199.4n 0 1199.45n {vdd} 1201.4n {vdd} 1201.45n 0
+ 1219.6n 0 1219.65n {vdd} 1221.6n {vdd} 1221.65n 0
+ 1239.8n 0 1239.85n {vdd} 1241.8n {vdd} 1241.85n 0
+ 1259.9n 0 1259.95n {vdd} 1261.9n {vdd} 1261.95n 0
+ 1280n 0 1280.05n {vdd} 1282n {vdd} 1282.05n 0
+ 1300.1n 0 1300.15n {vdd} 1302.1n {vdd} 1302.15n 0
+ 1320.2n 0 1320.25n {vdd} 1322.2n {vdd} 1322.25n 0
+ 1340.3n 0 1340.35n {vdd} 1342.3n {vdd} 1342.35n 0
+ 1360.4n 0 1360.45n {vdd} 1362.4n {vdd} 1362.45n 0
+ 1380.6n 0 1380.65n {vdd} 1382.6n {vdd} 1382.65n 0
+ 1401n 0 1401.05n {vdd} 1403n {vdd} 1403.05n 0
+ 1422n 0 1422.05n {vdd} 1424n {vdd} 1424.05n 0)
xbfb fbsrc 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_1
ven ensrc 0 pwl(0 0 20n 0 20.05n {vdd})
xben ensrc 0 0 vdd vdd pfd_en sky130_fd_sc_hd__buf_1

xdut vdd 0 ref fb pfd_en up dn late wide pfd

* pump switch gates and synchroniser inputs
cup up 0 10f
cdn dn 0 10f
xlload late 0 0 vdd vdd late_ld sky130_fd_sc_hd__inv_1
xwload wide 0 0 vdd vdd wide_ld sky130_fd_sc_hd__inv_1

.control
tran 10p 1430n 0 500p
let half = mean(v(vdd)) / 2
* compose reads a leading minus as a subtraction, so the errors are stored 20 ns up
compose err values 20 20 8 9 9.4 9.6 9.7 9.8 9.9 10 10.1 10.2 10.4 10.6 11 12 14 16 17 18 18.4 18.5 18.6 18.7 18.8 18.9 19 19.1 19.2 19.3 19.4 19.5 19.7 19.9 19.95 20 20 20.05 20.1 20.3 20.5 20.6 20.7 20.8 20.9 21 21.1 21.2 21.3 21.4 21.5 21.6 22 23 24 26 28 29 29.4 29.6 29.8 29.9 30 30.1 30.2 30.3 30.4 30.6 31 32
let err = (err - 20) * 1e-9
let ncycle = length(err)
let ovmin = 1
let ovzero = 1
let late_lag = 1
let late_lead = 1
let wide_lag = 1
let wide_lead = 1
let late_clear_lag = 0
let late_clear_lead = 0
let wide_clear_lag = 0
let wide_clear_lead = 0
let wrong_sign = 0
let k = 2
while k < ncycle
  let tref = 30e-9 + k * 20e-9
  let perr = err[k]
  let tstart = tref - 0.3e-9
  if perr < 0
    let tstart = tref + perr - 0.3e-9
  end
  meas tran ru when v(up)=$&half rise=1 from=$&tstart
  meas tran rd when v(dn)=$&half rise=1 from=$&tstart
  meas tran fu when v(up)=$&half fall=1 from=$&tstart
  meas tran fd when v(dn)=$&half fall=1 from=$&tstart
  let rlast = (ru + rd + abs(ru - rd)) / 2
  let ffirst = (fu + fd - abs(fu - fd)) / 2
  let ov = ffirst - rlast
  if ov < ovmin
    let ovmin = ov
  end
  if abs(perr) < 1e-12
    if ov < ovzero
      let ovzero = ov
    end
  end
  let widthdiff = (fu - ru) - (fd - rd)
  if perr > 0.2e-9
    if widthdiff < 0
      let wrong_sign = wrong_sign + 1
    end
  end
  if perr < -0.2e-9
    if widthdiff > 0
      let wrong_sign = wrong_sign + 1
    end
  end
  let tread = tref + 5e-9
  meas tran wv find v(wide) at=$&tread
  if perr > 0
    let tread = tref + 15e-9
  end
  meas tran lv find v(late) at=$&tread
  if perr > 0
    if lv > half
      if perr < late_lag
        let late_lag = perr
      end
    else
      if perr > late_clear_lag
        let late_clear_lag = perr
      end
    end
    if wv > half
      if perr < wide_lag
        let wide_lag = perr
      end
    else
      if perr > wide_clear_lag
        let wide_clear_lag = perr
      end
    end
  end
  if perr < 0
    if lv > half
      if -perr < late_lead
        let late_lead = -perr
      end
    else
      if -perr > late_clear_lead
        let late_clear_lead = -perr
      end
    end
    if wv > half
      if -perr < wide_lead
        let wide_lead = -perr
      end
    else
      if -perr > wide_clear_lead
        let wide_clear_lead = -perr
      end
    end
  end
  let k = k + 1
end

let overlap_min_ps = ovmin * 1e12
let overlap_zero_ps = ovzero * 1e12
let late_threshold_lag_ns = late_lag * 1e9
let late_threshold_lead_ns = late_lead * 1e9
let late_threshold_ns = (late_threshold_lag_ns + late_threshold_lead_ns - abs(late_threshold_lag_ns - late_threshold_lead_ns)) / 2
let wide_threshold_lag_ns = wide_lag * 1e9
let wide_threshold_lead_ns = wide_lead * 1e9
let wide_threshold_ns = (wide_threshold_lag_ns + wide_threshold_lead_ns - abs(wide_threshold_lag_ns - wide_threshold_lead_ns)) / 2
* a monitor is monotonic when, on each side, every error that sets it is larger than every one that leaves it clear
let monotonic = 1
if late_clear_lag > late_lag
  let monotonic = 0
end
if late_clear_lead > late_lead
  let monotonic = 0
end
if wide_clear_lag > wide_lag
  let monotonic = 0
end
if wide_clear_lead > wide_lead
  let monotonic = 0
end
let sign_ok = 0
if wrong_sign = 0
  let sign_ok = 1
end
echo "overlap_min_ps = $&overlap_min_ps"
echo "overlap_zero_ps = $&overlap_zero_ps"
echo "late_threshold_ns = $&late_threshold_ns"
echo "late_threshold_lag_ns = $&late_threshold_lag_ns"
echo "late_threshold_lead_ns = $&late_threshold_lead_ns"
echo "wide_threshold_ns = $&wide_threshold_ns"
echo "wide_threshold_lag_ns = $&wide_threshold_lag_ns"
echo "wide_threshold_lead_ns = $&wide_threshold_lead_ns"
echo "monitors_monotonic = $&monotonic"
echo "sign_ok = $&sign_ok"
let steps = length(time)
echo "steps = $&steps"
rusage all
.endc

.end
