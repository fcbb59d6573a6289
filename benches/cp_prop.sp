cp_prop currents and mismatch over the vprop swing

vsup vdd 0 {vdd}

* bias, every other output loaded as its consumer would load it
vbias_en en_src 0 pwl(0 0 20n 0 20.05n {vdd})
xbuf_en en_src 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_1
xbias vdd 0 bias_en vlo vmid vhi vcm vcmp vcmn ib_cpi ib_bias ib_vco ib_cmp ib_buf bias_ready bias
vbias ib_cpp ib_bias 0
xload_cpi ib_cpi ib_cpi vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 m=7
xload_vco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 m=7
xload_cmp ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 m=7
xload_buf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 m=7

* controls through kit buffers
* kp = 2, 7 and 0 in turn, each with vprop at 0.5 V, vcm and 1.3 V, and at each level
* 0.1 us idle, then up alone, dn alone and both together for 0.4 us each. nothing is
* read before 3 us because the bias takes about 2 us to settle at ss
vup up_src 0 pwl(0 0
+ 3.1u 0 3.10005u {vdd} 3.5u {vdd} 3.50005u 0 3.9u 0 3.90005u {vdd} 4.3u {vdd} 4.30005u 0
+ 4.4u 0 4.40005u {vdd} 4.8u {vdd} 4.80005u 0 5.2u 0 5.20005u {vdd} 5.6u {vdd} 5.60005u 0
+ 5.7u 0 5.70005u {vdd} 6.1u {vdd} 6.10005u 0 6.5u 0 6.50005u {vdd} 6.9u {vdd} 6.90005u 0
+ 7u 0 7.00005u {vdd} 7.4u {vdd} 7.40005u 0 7.8u 0 7.80005u {vdd} 8.2u {vdd} 8.20005u 0
+ 8.3u 0 8.30005u {vdd} 8.7u {vdd} 8.70005u 0 9.1u 0 9.10005u {vdd} 9.5u {vdd} 9.50005u 0
+ 9.6u 0 9.60005u {vdd} 10u {vdd} 10.00005u 0 10.4u 0 10.40005u {vdd} 10.8u {vdd} 10.80005u 0
+ 10.9u 0 10.90005u {vdd} 11.3u {vdd} 11.30005u 0 11.7u 0 11.70005u {vdd} 12.1u {vdd} 12.10005u 0
+ 12.2u 0 12.20005u {vdd} 12.6u {vdd} 12.60005u 0 13u 0 13.00005u {vdd} 13.4u {vdd} 13.40005u 0
+ 13.5u 0 13.50005u {vdd} 13.9u {vdd} 13.90005u 0 14.3u 0 14.30005u {vdd} 14.7u {vdd} 14.70005u 0)
vdn dn_src 0 pwl(0 0
+ 3.5u 0 3.50005u {vdd} 4.3u {vdd} 4.30005u 0
+ 4.8u 0 4.80005u {vdd} 5.6u {vdd} 5.60005u 0
+ 6.1u 0 6.10005u {vdd} 6.9u {vdd} 6.90005u 0
+ 7.4u 0 7.40005u {vdd} 8.2u {vdd} 8.20005u 0
+ 8.7u 0 8.70005u {vdd} 9.5u {vdd} 9.50005u 0
+ 10u 0 10.00005u {vdd} 10.8u {vdd} 10.80005u 0
+ 11.3u 0 11.30005u {vdd} 12.1u {vdd} 12.10005u 0
+ 12.6u 0 12.60005u {vdd} 13.4u {vdd} 13.40005u 0
+ 13.9u 0 13.90005u {vdd} 14.7u {vdd} 14.70005u 0)
ven en_pump_src 0 pwl(0 0 0.1u 0 0.10005u {vdd})
vkp2 kp2_src 0 pwl(0 0 6.9u 0 6.90005u {vdd} 10.8u {vdd} 10.80005u 0)
vkp1 kp1_src 0 pwl(0 {vdd} 10.8u {vdd} 10.80005u 0)
vkp0 kp0_src 0 pwl(0 0 6.9u 0 6.90005u {vdd} 10.8u {vdd} 10.80005u 0)
vpre pre_src 0 0
xbuf_up up_src 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xbuf_dn dn_src 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
xbuf_pe en_pump_src 0 0 vdd vdd pump_en sky130_fd_sc_hd__buf_1
xbuf_k2 kp2_src 0 0 vdd vdd kp2 sky130_fd_sc_hd__buf_1
xbuf_k1 kp1_src 0 0 vdd vdd kp1 sky130_fd_sc_hd__buf_1
xbuf_k0 kp0_src 0 0 vdd vdd kp0 sky130_fd_sc_hd__buf_1
xbuf_pre pre_src 0 0 vdd vdd pre_off sky130_fd_sc_hd__buf_1

* vprop is held through 100 ohm, and the pump current is read at its own pin so that
* the current that R_P returns to vcm does not enter the reading
vhold vset 0 pwl(0 {0.5*vdd}
+ 3u {0.5*vdd} 3.02u 0.5
+ 4.3u 0.5 4.32u {0.5*vdd}
+ 5.6u {0.5*vdd} 5.62u 1.3
+ 6.9u 1.3 6.92u 0.5
+ 8.2u 0.5 8.22u {0.5*vdd}
+ 9.5u {0.5*vdd} 9.52u 1.3
+ 10.8u 1.3 10.82u 0.5
+ 12.1u 0.5 12.12u {0.5*vdd}
+ 13.4u {0.5*vdd} 13.42u 1.3)
rsense vprop vset 100
vpin pump_out vprop 0

xdut vdd 0 up dn pump_en kp2 kp1 kp0 ib_cpp pump_out cp_prop

* R_P, C_P and the ring's five load-control gates
xfilt vdd 0 vint vprop vcm vlo vmid vhi vcmp vcmn pre_off pre_off pre_off pre_off filt
xgates 0 vprop 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=3 m=5

.control
tran 1n 14.8u 0 10n
let steps = length(time)

* sourced current is positive in vpin, so dn alone reads positive, up alone negative,
* and both together read the mismatch
let slot = 1.3e-6
let k = 0
let fails = 0
let worst = 0
foreach kp 2 7 0
  let kpworst = 0
  let l = 0
  foreach level lo mid hi
    let start = 3e-6 + k * slot
    let up_from = start + 0.35e-6
    let up_to = start + 0.5e-6
    let dn_from = start + 0.75e-6
    let dn_to = start + 0.9e-6
    let both_from = start + 1.15e-6
    let both_to = start + 1.3e-6
    * values of the wrong sign or size, so that a failed measure shows
    let iup = 1
    let idn = -1
    let inet = 1
    let ibup = -1
    let ibdn = -1
    meas tran iup avg i(vpin) from=$&up_from to=$&up_to
    meas tran idn avg i(vpin) from=$&dn_from to=$&dn_to
    meas tran inet avg i(vpin) from=$&both_from to=$&both_to
    meas tran ibup avg i(vbias) from=$&up_from to=$&up_to
    meas tran ibdn avg i(vbias) from=$&dn_from to=$&dn_to
    let before = fails
    if iup > 0
      let fails = fails + 1
    end
    if idn < 0
      let fails = fails + 1
    end
    if inet = 1
      let fails = fails + 1
    end
    if ibup < 0
      let fails = fails + 1
    end
    if ibdn < 0
      let fails = fails + 1
    end
    let up_ua = -iup * 1e6
    let dn_ua = idn * 1e6
    let net_ua = inet * 1e6
    let mismatch = 200 * abs(net_ua) / (up_ua + dn_ua)
    if mismatch > kpworst
      let kpworst = mismatch
    end
    let up_scaled_ua = up_ua * 10e-6 / ibup
    let dn_scaled_ua = dn_ua * 10e-6 / ibdn
    let bias_ua = ibup * 1e6
    * the current rows read vprop at vcm only, scaled to 10 uA of bias because the bias
    * follows 1/R of R_P's poly by design. held 0.4 V off vcm, R_P draws 40 uA through the
    * bias's vcm buffer, which moves ib_cpp by up to 20%, so those levels are only printed
    if l = 1
      if fails = before
        echo "ip_kp{$kp}_scaled_ua = $&up_scaled_ua"
        echo "ip_kp{$kp}_scaled_ua = $&dn_scaled_ua"
      end
    end
    echo "ib_cpp_{$level}_ua = $&bias_ua"
    echo "iup_kp{$kp}_{$level}_ua = $&up_ua"
    echo "idn_kp{$kp}_{$level}_ua = $&dn_ua"
    echo "inet_kp{$kp}_{$level}_ua = $&net_ua"
    echo "mismatch_kp{$kp}_{$level}_pct = $&mismatch"
    let k = k + 1
    let l = l + 1
  end
  echo "mismatch_kp{$kp}_pct = $&kpworst"
  if kpworst > worst
    let worst = kpworst
  end
end

* a failed measure keeps its old value, so the figures that rows read are left out
* after one, and the row fails for want of them
echo "failed_measures = $&fails"
if fails = 0
  echo "mismatch_pct = $&worst"
end
echo "steps = $&steps"
rusage all
.endc

.end
