cp_int currents, mismatch and hold leakage

vsup vdd 0 {vdd}

* bias, every other output loaded as its consumer would load it
vbias_en en_src 0 pwl(0 0 20n 0 20.05n {vdd})
xbuf_en en_src 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_1
xbias vdd 0 bias_en vlo vmid vhi vcm vcmp vcmn ib_bias ib_cpp ib_vco ib_cmp ib_buf bias_ready bias
vbias ib_cpi ib_bias 0
xload_cpp ib_cpp ib_cpp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 m=7
xload_vco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 m=7
xload_cmp ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 m=7
xload_buf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 m=7

* controls through kit buffers
* up and dn in turn at each vint level with ki = 3, then up at ki = 0 and 7, then hold.
* nothing is read before 3 us because the bias takes about 2 us to settle at ss
vup up_src 0 pwl(0 0
+ 3u 0 3.00005u {vdd} 3.5u {vdd} 3.50005u 0
+ 4u 0 4.00005u {vdd} 4.5u {vdd} 4.50005u 0
+ 5u 0 5.00005u {vdd} 5.5u {vdd} 5.50005u 0
+ 6u 0 6.00005u {vdd} 8u {vdd} 8.00005u 0)
vdn dn_src 0 pwl(0 0
+ 3.5u 0 3.50005u {vdd} 4u {vdd} 4.00005u 0
+ 4.5u 0 4.50005u {vdd} 5u {vdd} 5.00005u 0
+ 5.5u 0 5.50005u {vdd} 6u {vdd} 6.00005u 0)
ven en_pump_src 0 pwl(0 0 0.1u 0 0.10005u {vdd} 8u {vdd} 8.00005u 0)
vki2 ki2_src 0 pwl(0 0 7u 0 7.00005u {vdd} 8u {vdd} 8.00005u 0)
vki1 ki1_src 0 pwl(0 {vdd} 6u {vdd} 6.00005u 0 7u 0 7.00005u {vdd})
vki0 ki0_src 0 pwl(0 {vdd} 6u {vdd} 6.00005u 0 7u 0 7.00005u {vdd})
vpre pre_src 0 0
xbuf_up up_src 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xbuf_dn dn_src 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
xbuf_pe en_pump_src 0 0 vdd vdd pump_en sky130_fd_sc_hd__buf_1
xbuf_k2 ki2_src 0 0 vdd vdd ki2 sky130_fd_sc_hd__buf_1
xbuf_k1 ki1_src 0 0 vdd vdd ki1 sky130_fd_sc_hd__buf_1
xbuf_k0 ki0_src 0 0 vdd vdd ki0 sky130_fd_sc_hd__buf_1
xbuf_pre pre_src 0 0 vdd vdd pre_off sky130_fd_sc_hd__buf_1

* vint is held through 100 ohm because a source straight on the node
* rings under trap integration and spoils the current it reads
vhold vset 0 pwl(0 {0.5*vdd} 2.9u {0.5*vdd} 2.92u {0.35*vdd} 4u {0.35*vdd} 4.02u {0.5*vdd}
+ 5u {0.5*vdd} 5.02u {0.65*vdd} 6u {0.65*vdd} 6.02u {0.5*vdd} 8.2u {0.5*vdd} 8.22u {0.35*vdd}
+ 29u {0.35*vdd} 29.02u {0.5*vdd} 50.2u {0.5*vdd} 50.22u {0.65*vdd})
rsense vint_held vset 100

* hold: pumps off from 8 us, precharge off, and vint let go of at vlo, vmid and vhi in turn, each for 20 us;
* 1 uA for 100 ns into the floating vint at vmid gives C_I, which turns each droop into a current
sfloat vint vint_held float_on 0 float_switch on
.model float_switch sw(vt=0.5 vh=0.1 ron=1m roff=1e16)
vfloat float_on 0 pwl(0 1 9u 1 9.001u 0 29u 0 29.001u 1 30u 1 30.001u 0 50u 0 50.001u 1 51u 1 51.001u 0)
icharge 0 vint pwl(0 0 49u 0 49.001u 1u 49.1u 1u 49.101u 0)

xdut vdd 0 up dn pump_en ki2 ki1 ki0 ib_cpi vint cp_int
xfilt vdd 0 vint vprop vcm vlo vmid vhi vcmp vcmn pre_off pre_off pre_off pre_off filt

.control
* the pump currents with a 5 ns step limit, then the whole run again with a coarse one for the hold,
* where vint only droops and the pumps are off
tran 1n 8u 0 5n
let steps = length(time)
meas tran iup_lo avg i(vhold) from=3.3u to=3.5u
meas tran idn_lo avg i(vhold) from=3.8u to=4u
meas tran iup_mid avg i(vhold) from=4.3u to=4.5u
meas tran idn_mid avg i(vhold) from=4.8u to=5u
meas tran iup_hi avg i(vhold) from=5.3u to=5.5u
meas tran idn_hi avg i(vhold) from=5.8u to=6u
meas tran iup_ki0 avg i(vhold) from=6.7u to=7u
meas tran iup_ki7 avg i(vhold) from=7.7u to=8u
meas tran ibias_mid avg i(vbias) from=4.3u to=5u

let iup_ua = iup_mid * 1e6
let idn_ua = -idn_mid * 1e6
* scaled to 10 uA of bias, which follows 1/R of the ladder's poly by design
let ii_ki3_scaled_ua = (iup_mid - idn_mid) * 5e-6 / ibias_mid * 1e6
let ib_cpi_ua = ibias_mid * 1e6
let mismatch_lo = 200 * abs(iup_lo + idn_lo) / (iup_lo - idn_lo)
let mismatch_mid = 200 * abs(iup_mid + idn_mid) / (iup_mid - idn_mid)
let mismatch_hi = 200 * abs(iup_hi + idn_hi) / (iup_hi - idn_hi)
let mismatch_pct = max(mismatch_lo, max(mismatch_mid, mismatch_hi))
let iup_ki0_ua = iup_ki0 * 1e6
let iup_ki7_ua = iup_ki7 * 1e6
print iup_ua idn_ua ii_ki3_scaled_ua ib_cpi_ua
print mismatch_lo mismatch_mid mismatch_hi mismatch_pct iup_ki0_ua iup_ki7_ua
set pump_steps = "$&steps"

tran 1n 71u 0 50n
let steps = $pump_steps + length(time)
* droop rates in V/s, the charged step less the droop over its 0.4 us, and the currents into vint.
* a measure keeps only seven digits, so the droops, a few microvolts, are read against the held
* level, which stays put while vint floats
let vint_uv = 1e6 * (v(vint) - v(vset))
meas tran held_lo_start find vint_uv at=9.5u
meas tran held_lo_end find vint_uv at=29u
meas tran held_mid_start find vint_uv at=30.5u
meas tran held_mid_end find vint_uv at=48.5u
meas tran held_charged_before find vint_uv at=48.9u
meas tran held_charged_after find vint_uv at=49.3u
meas tran held_hi_start find vint_uv at=51.5u
meas tran held_hi_end find vint_uv at=71u
let droop_lo = 1e-6 * (held_lo_end - held_lo_start) / 19.5e-6
let droop_mid = 1e-6 * (held_mid_end - held_mid_start) / 18e-6
let droop_hi = 1e-6 * (held_hi_end - held_hi_start) / 19.5e-6
let c_i_pf = 1e-13 / (1e-6 * (held_charged_after - held_charged_before) - droop_mid * 0.4e-6) * 1e12
let leak_lo_na = droop_lo * c_i_pf * 1e-12 * 1e9
let leak_mid_na = droop_mid * c_i_pf * 1e-12 * 1e9
let leak_hi_na = droop_hi * c_i_pf * 1e-12 * 1e9
let leak_na = max(abs(leak_lo_na), max(abs(leak_mid_na), abs(leak_hi_na)))
print droop_lo droop_mid droop_hi c_i_pf leak_lo_na leak_mid_na leak_hi_na leak_na
print steps
rusage all
.endc

.end
