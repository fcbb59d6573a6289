bias generator testbench

vsup vdd 0 {vdd}

* enabled at 1 us, disabled at 11 us and enabled again at 13 us, with R_P and C_P on vcm
ven en_src 0 pwl(0 0 1u 0 1.00005u {vdd} 11u {vdd} 11.00005u 0 13u 0 13.00005u {vdd})
ren en_src en 1k
xa vdd 0 en vlo vmid vhi vcm vcmp vcmn a1 a2 a3 a4 a5 ready bias
xfa vdd 0 a_int a_prop vcm vlo vmid vhi vcmp vcmn vdd 0 0 0 filt
xla1 vdd a1 vma1 consumer
xla2 vdd a2 vma2 consumer
xla3 vdd a3 vma3 consumer
xla4 vdd a4 vma4 consumer
xla5 vdd a5 vma5 consumer
vma1 vdd vma1 0
vma2 vdd vma2 0
vma3 vdd vma3 0
vma4 vdd vma4 0
vma5 vdd vma5 0
cready ready 0 5f

* supply ramped from zero over 100 us, enable tied to it
vramp vdd_ramp 0 pwl(0 0 100u {vdd})
renb vdd_ramp en_ramp 1k
xb vdd_ramp 0 en_ramp b_lo b_mid b_hi b_cm b_cmp b_cmn b1 b2 b3 b4 b5 b_ready bias
xfb vdd_ramp 0 b_int b_prop b_cm b_lo b_mid b_hi b_cmp b_cmn vdd_ramp 0 0 0 filt
xlb1 vdd_ramp b1 vmb1 consumer
xlb2 vdd_ramp b2 vdd_ramp consumer
xlb3 vdd_ramp b3 vdd_ramp consumer
xlb4 vdd_ramp b4 vdd_ramp consumer
xlb5 vdd_ramp b5 vdd_ramp consumer
vmb1 vdd_ramp vmb1 0
cbready b_ready 0 5f

* output compliance and leakage, port held at 0.4 v and at vdd
xc vdd 0 en c_lo c_mid c_hi c_cm c_cmp c_cmn c1 c2 c3 c4 c5 c_ready bias
vc1 c1 0 0.4
vc2 c2 0 {vdd}
xlc3 vdd c3 vmc3 consumer
xlc4 vdd c4 vdd consumer
xlc5 vdd c5 vdd consumer
vmc3 vdd vmc3 0

* always enabled copy, gives the settled current and the cell's own supply current
vsup_r vdd_r 0 {vdd}
renr vdd_r en_r 1k
xr vdd_r 0 en_r r_lo r_mid r_hi r_cm r_cmp r_cmn r1 r2 r3 r4 r5 r_ready bias
xlr1 vdd r1 vmr1 consumer
vmr1 vdd vmr1 0
xlr2 vdd r2 vdd consumer
xlr3 vdd r3 vdd consumer
xlr4 vdd r4 vdd consumer
xlr5 vdd r5 vdd consumer

* supply 5% low and 5% high
vlow vdd_low 0 {0.95*vdd}
vhigh vdd_high 0 {1.05*vdd}
rend vdd_low en_d 1k
rene vdd_high en_e 1k
xd vdd_low 0 en_d d_lo d_mid d_hi d_cm d_cmp d_cmn d1 d2 d3 d4 d5 d_ready bias
xe vdd_high 0 en_e e_lo e_mid e_hi e_cm e_cmp e_cmn e1 e2 e3 e4 e5 e_ready bias
xld1 vdd_low d1 vmd1 consumer
vmd1 vdd_low vmd1 0
xle1 vdd_high e1 vme1 consumer
vme1 vdd_high vme1 0
xld2 vdd_low d2 vdd_low consumer
xld3 vdd_low d3 vdd_low consumer
xld4 vdd_low d4 vdd_low consumer
xld5 vdd_low d5 vdd_low consumer
xle2 vdd_high e2 vdd_high consumer
xle3 vdd_high e3 vdd_high consumer
xle4 vdd_high e4 vdd_high consumer
xle5 vdd_high e5 vdd_high consumer

* diode-connected pmos of a receiving block
.subckt consumer vdd port src
xp port port src vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
.ends

.control
set num_threads=1
tran 2n 110u 0 20n
let steps = length(time)
print steps

* ladder and vcm
meas tran vdd_v find v(vdd) at=10u
meas tran vlo_v find v(vlo) at=10u
meas tran vcmn_v find v(vcmn) at=10u
meas tran vmid_v find v(vmid) at=10u
meas tran vcm_v find v(vcm) at=10u
meas tran vcmp_v find v(vcmp) at=10u
meas tran vhi_v find v(vhi) at=10u
let vlo_ratio = vlo_v / vdd_v
let vcmn_ratio = vcmn_v / vdd_v
let vmid_ratio = vmid_v / vdd_v
let vcm_ratio = vcm_v / vdd_v
let vcmp_ratio = vcmp_v / vdd_v
let vhi_ratio = vhi_v / vdd_v
print vlo_ratio vcmn_ratio vmid_ratio vcm_ratio vcmp_ratio vhi_ratio

* settled output currents
* averaged over the last microsecond, because the enable edge leaves the diode loads ringing by about 1% at 20 ns steps
meas tran ib_cpi_a avg i(vma1) from=9u to=10u
meas tran ib_cpp_a avg i(vma2) from=9u to=10u
meas tran ib_vco_a avg i(vma3) from=9u to=10u
meas tran ib_cmp_a avg i(vma4) from=9u to=10u
meas tran ib_buf_a avg i(vma5) from=9u to=10u
meas tran settled_a avg i(vmr1) from=9u to=10u
let ib_cpi_ua = 1e6 * ib_cpi_a
let ib_cpp_ua = 1e6 * ib_cpp_a
let ib_vco_ua = 1e6 * ib_vco_a
let ib_cmp_ua = 1e6 * ib_cmp_a
let ib_buf_ua = 1e6 * ib_buf_a
let ib_min_ua = min(min(min(ib_cpi_ua, ib_cpp_ua), min(ib_vco_ua, ib_cmp_ua)), ib_buf_ua)
let ib_max_ua = max(max(max(ib_cpi_ua, ib_cpp_ua), max(ib_vco_ua, ib_cmp_ua)), ib_buf_ua)
print ib_cpi_ua ib_cpp_ua ib_vco_ua ib_cmp_ua ib_buf_ua ib_min_ua ib_max_ua
meas tran port_v find v(a1) at=10u

* start from bias_en and the readiness flag
let current_a = i(vma1) / settled_a
let ready_a = v(ready) / vdd_v
let ready_b = v(b_ready) / vdd_v
meas tran on_time when current_a=0.9 td=1u rise=1
meas tran ready_time when ready_a=0.5 td=1u rise=1
meas tran ready_before max ready_a from=0.2u to=1u
meas tran vcm_at_ready find v(vcm) when ready_a=0.5 td=1u rise=1
let start_us = 1e6 * (on_time - 1u)
let ready_us = 1e6 * (ready_time - 1u)
let vcm_at_ready_mv = 1e3 * (vcm_at_ready - vcm_v)
print start_us ready_us vcm_at_ready_mv

* vcm within 20 mV from the current's start on, and the flag against the current
let start_error = abs(v(vcm) - vcm_v)
meas tran vcm_late_error max start_error from=on_time to=10u
let vcm_late_error_mv = 1e3 * vcm_late_error
let current_after_ready_us = start_us - ready_us
let after_wait = start_error * (time gt (ready_time + 0.48u)) * (time lt 10u)
meas tran vcm_wait_error max after_wait from=1u to=10u
let vcm_after_wait_mv = 1e3 * vcm_wait_error
print vcm_late_error_mv current_after_ready_us vcm_after_wait_mv

* restart after 2 us off
meas tran off_a avg i(vc2) from=12u to=12.9u
meas tran ready_off max ready_a from=11.2u to=13u
meas tran vcm_off find v(vcm) at=13u
meas tran restart_time when current_a=0.9 td=13u rise=1
meas tran ready_again when ready_a=0.5 td=13u rise=1
let off_na = 1e9 * abs(off_a)
let restart_us = 1e6 * (restart_time - 13u)
let ready_restart_us = 1e6 * (ready_again - 13u)
let ready_low_pct = 100 * max(ready_before, ready_off)
let vcm_off_mv = 1e3 * vcm_off
print off_na restart_us ready_restart_us ready_low_pct vcm_off_mv

* slow supply ramp: current and flag 10 us after the supply reaches vdd
meas tran ramp_a avg i(vmb1) from=109u to=110u
meas tran ramp_ready_end find ready_b at=110u
meas tran ramp_ready_time when ready_b=0.5 rise=last
meas tran ramp_vcm find v(b_cm) at=110u
let ramp_ua = 1e6 * ramp_a
let ramp_current_pct = 100 * (ramp_a / settled_a - 1)
let ramp_ready_us = 1e6 * ramp_ready_time
let ramp_vcm_mv = 1e3 * (ramp_vcm - vcm_v)
let ramp_ready_pct = 100 * ramp_ready_end
print ramp_ua ramp_current_pct ramp_ready_pct ramp_ready_us ramp_vcm_mv

* compliance and supply
meas tran c_low_a avg i(vc1) from=9u to=10u
meas tran c_high_a avg i(vc2) from=9u to=10u
meas tran c_ref_a avg i(vmc3) from=9u to=10u
let compliance_low_pct = 100 * (-c_low_a / c_ref_a - 1)
let compliance_high_pct = 100 * (-c_high_a / c_ref_a - 1)
meas tran own_a avg i(vsup_r) from=9u to=10u
let own_ua = -1e6 * own_a
meas tran low_a avg i(vmd1) from=9u to=10u
meas tran high_a avg i(vme1) from=9u to=10u
let supply_change_pct = 100 * (high_a / low_a - 1)
print compliance_low_pct compliance_high_pct own_ua supply_change_pct
.endc

.end
