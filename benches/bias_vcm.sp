vcm buffer of the bias cell, output impedance and load steps through r_p

vsup vdd 0 {vdd}
ren vdd en 1k
xv vdd 0 en v_lo v_mid v_hi v_cm v_cmp v_cmn v1 v2 v3 v4 v5 v_ready bias
xl1 vdd v1 vdd consumer
xl2 vdd v2 vdd consumer
xl3 vdd v3 vdd consumer
xl4 vdd v4 vdd consumer
xl5 vdd v5 vdd consumer

* r_p and c_p of filt as the load, vint precharged to vmid
xf vdd 0 v_int v_prop v_cm v_lo v_mid v_hi v_cmp v_cmn vdd 0 0 0 filt

* proportional pump current through r_p, 45 uA in from 8 us, 45 uA out from 12 us
ip 0 v_prop pwl(0 0 8u 0 8.001u 45u 12u 45u 12.002u -45u 16u -45u 16.001u 0)

* test current for the impedance, ac only
iz 0 v_cm dc 0 ac 1

* second copy enabled at 1 us, for the start of the buffer with the same load
vens ens_src 0 pwl(0 0 1u 0 1.00005u {vdd})
rens ens_src ens 1k
xs vdd 0 ens s_lo s_mid s_hi s_cm s_cmp s_cmn s1 s2 s3 s4 s5 s_ready bias
xfs vdd 0 s_int s_prop s_cm s_lo s_mid s_hi s_cmp s_cmn vdd 0 0 0 filt
xls1 vdd s1 vdd consumer
xls2 vdd s2 vdd consumer
xls3 vdd s3 vdd consumer
xls4 vdd s4 vdd consumer
xls5 vdd s5 vdd consumer

.subckt consumer vdd port src
xp port port src vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
.ends

.control
* a 5 ns step limit holds the step peak within 0.12 mV of a 1 ns one
tran 2n 16u 0 5n
let steps = length(time)
print steps

meas tran vmid_rest find v(v_mid) at=7.9u
meas tran vcm_rest find v(v_cm) at=7.9u
meas tran vcm_in find v(v_cm) at=11.9u
meas tran vcm_out find v(v_cm) at=15.9u
meas tran vlo_rest find v(v_lo) at=7.9u
meas tran vlo_in find v(v_lo) at=11.9u
meas tran vlo_out find v(v_lo) at=15.9u
meas tran vhi_rest find v(v_hi) at=7.9u
meas tran vhi_in find v(v_hi) at=11.9u
meas tran vhi_out find v(v_hi) at=15.9u
meas tran step_max max v(v_cm) from=8u to=9u
meas tran step_min min v(v_cm) from=12u to=13u

let vcm_offset_mv = 1e3 * (vcm_rest - vmid_rest)
let vcm_move_in_mv = 1e3 * (vcm_in - vcm_rest)
let vcm_move_out_mv = 1e3 * (vcm_out - vcm_rest)
let vcm_move_mv = max(abs(vcm_move_in_mv), abs(vcm_move_out_mv))
let ladder_move_mv = 1e3 * max(max(abs(vlo_in - vlo_rest), abs(vlo_out - vlo_rest)), max(abs(vhi_in - vhi_rest), abs(vhi_out - vhi_rest)))
let vcm_step_peak_mv = 1e3 * max(step_max - vcm_rest, vcm_rest - step_min)
let start_error = abs(v(s_cm) - v(s_mid))
meas tran start_settled when start_error=0.02 fall=last
meas tran start_error_end find start_error at=7.9u
let vcm_start_us = 1e6 * (start_settled - 1e-6)
let vcm_start_error_mv = 1e3 * start_error_end
print vcm_start_us vcm_start_error_mv
print vcm_offset_mv vcm_move_in_mv vcm_move_out_mv vcm_move_mv ladder_move_mv vcm_step_peak_mv

ac dec 20 100k 100Meg
let z = mag(v(v_cm))
meas ac vcm_ohm_1mhz find z at=1e6
meas ac vcm_ohm_50mhz find z at=50e6
meas ac vcm_ohm_peak max z from=100k to=50Meg
.endc

.end
