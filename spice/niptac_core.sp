.subckt niptac_core vdd vss ref clk_p clk_n
+ band_th[14] band_th[13] band_th[12] band_th[11] band_th[10] band_th[9] band_th[8] band_th[7] band_th[6] band_th[5] band_th[4] band_th[3] band_th[2] band_th[1] band_th[0]
+ ratio[2] ratio[1] ratio[0] kp[2] kp[1] kp[0] ki[2] ki[1] ki[0]
+ bias_en ring_en pump_en pfd_en div_rst pre[1] pre[0] pcal[1] pcal[0]
+ late wide fbq vint_hi vint_lo bias_ready

* bias and levels
xbias vdd vss bias_en vlo vmid vhi vcm vcmp vcmn ib_cpi ib_cpp ib_vco ib_cmp ib_buf bias_ready bias

* detector and pumps
xpfd vdd vss ref fb pfd_en up dn late wide pfd
xcpi vdd vss up dn pump_en ki[2] ki[1] ki[0] ib_cpi vint cp_int
xcpp vdd vss up dn pump_en kp[2] kp[1] kp[0] ib_cpp vprop cp_prop
xfilt vdd vss vint vprop vcm vlo vmid vhi vcmp vcmn pre[1] pre[0] pcal[1] pcal[0] filt
xwcmp vdd vss vint vlo vhi ib_cmp vint_hi vint_lo wcmp

* oscillator, divider, output
xvco vdd vss vint vprop
+ band_th[14] band_th[13] band_th[12] band_th[11] band_th[10] band_th[9] band_th[8] band_th[7] band_th[6] band_th[5] band_th[4] band_th[3] band_th[2] band_th[1] band_th[0]
+ ring_en ib_vco ring vco
xdiv vdd vss ring ratio[2] ratio[1] ratio[0] div_rst fb fbq div
xbuf vdd vss ring ring_en ib_buf clk_p clk_n outbuf

* wiring between blocks
cwring ring vss 8f
cwfb fb vss 4f
cwup up vss 6f
cwdn dn vss 6f
cwvint vint vss 10f
cwvprop vprop vss 10f
cwref ref vss 4f
.ends niptac_core
