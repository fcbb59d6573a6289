bias generator testbench

vsup vdd 0 {vdd}

* enable pulsed low at 11 us to show a restart
ven en_src 0 pwl(0 0 1u 0 1.00005u {vdd} 11u {vdd} 11.00005u 0 13u 0 13.00005u {vdd})
ren en_src en 1k
xa vdd 0 en vlo vmid vhi vcm vcmp vcmn a1 a2 a3 a4 a5 bias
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

* supply ramped from zero over 10 us, enable tied to it
vramp vdd_ramp 0 pwl(0 0 10u {vdd})
renb vdd_ramp en_ramp 1k
xb vdd_ramp 0 en_ramp b_lo b_mid b_hi b_cm b_cmp b_cmn b1 b2 b3 b4 b5 bias
xlb1 vdd_ramp b1 vmb1 consumer
xlb2 vdd_ramp b2 vdd_ramp consumer
xlb3 vdd_ramp b3 vdd_ramp consumer
xlb4 vdd_ramp b4 vdd_ramp consumer
xlb5 vdd_ramp b5 vdd_ramp consumer
vmb1 vdd_ramp vmb1 0

* output compliance and leakage, port held at 0.4 v and at vdd
xc vdd 0 en c_lo c_mid c_hi c_cm c_cmp c_cmn c1 c2 c3 c4 c5 bias
vc1 c1 0 0.4
vc2 c2 0 {vdd}
xlc3 vdd c3 vmc3 consumer
xlc4 vdd c4 vdd consumer
xlc5 vdd c5 vdd consumer
vmc3 vdd vmc3 0

* always enabled copy, gives the settled current and the cell's own supply current
vsup_r vdd_r 0 {vdd}
renr vdd_r en_r 1k
xr vdd_r 0 en_r r_lo r_mid r_hi r_cm r_cmp r_cmn r1 r2 r3 r4 r5 bias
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
xd vdd_low 0 en_d d_lo d_mid d_hi d_cm d_cmp d_cmn d1 d2 d3 d4 d5 bias
xe vdd_high 0 en_e e_lo e_mid e_hi e_cm e_cmp e_cmn e1 e2 e3 e4 e5 bias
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

* 90% of the settled current
bref ref90 0 v='0.9e5*i(vmr1)'
bcur_a cur_a 0 v='1e5*i(vma1)'
bcur_b cur_b 0 v='1e5*i(vmb1)'

.tran 2n 20u

.meas tran vlo_v find v(vlo) at=10u
.meas tran vcmn_v find v(vcmn) at=10u
.meas tran vmid_v find v(vmid) at=10u
.meas tran vcm_v find v(vcm) at=10u
.meas tran vcmp_v find v(vcmp) at=10u
.meas tran vhi_v find v(vhi) at=10u
.meas tran vlo_ratio param='vlo_v/vdd'
.meas tran vcmn_ratio param='vcmn_v/vdd'
.meas tran vmid_ratio param='vmid_v/vdd'
.meas tran vcm_ratio param='vcm_v/vdd'
.meas tran vcmp_ratio param='vcmp_v/vdd'
.meas tran vhi_ratio param='vhi_v/vdd'

.meas tran ib_cpi_a find i(vma1) at=10u
.meas tran ib_cpp_a find i(vma2) at=10u
.meas tran ib_vco_a find i(vma3) at=10u
.meas tran ib_cmp_a find i(vma4) at=10u
.meas tran ib_buf_a find i(vma5) at=10u
.meas tran ib_cpi_ua param='ib_cpi_a*1e6'
.meas tran ib_cpp_ua param='ib_cpp_a*1e6'
.meas tran ib_vco_ua param='ib_vco_a*1e6'
.meas tran ib_cmp_ua param='ib_cmp_a*1e6'
.meas tran ib_buf_ua param='ib_buf_a*1e6'
.meas tran port_v find v(a1) at=10u

.meas tran on_time when v(cur_a)=v(ref90) td=1u rise=1
.meas tran restart_time when v(cur_a)=v(ref90) td=13u rise=1
.meas tran start_us param='(on_time-1u)*1e6'
.meas tran restart_us param='(restart_time-13u)*1e6'
.meas tran off_a avg i(vc2) from=12u to=12.9u
.meas tran off_na param='abs(off_a)*1e9'

.meas tran ramp_time when v(cur_b)=v(ref90) td=2u rise=1
.meas tran ramp_start_us param='ramp_time*1e6'
.meas tran ramp_a find i(vmb1) at=20u
.meas tran ramp_ua param='ramp_a*1e6'

.meas tran c_low_a find i(vc1) at=10u
.meas tran c_high_a find i(vc2) at=10u
.meas tran c_ref_a find i(vmc3) at=10u
.meas tran compliance_low_pct param='(-c_low_a/c_ref_a-1)*100'
.meas tran compliance_high_pct param='(-c_high_a/c_ref_a-1)*100'

.meas tran own_a avg i(vsup_r) from=9u to=10u
.meas tran own_ua param='-own_a*1e6'

.meas tran low_a find i(vmd1) at=10u
.meas tran high_a find i(vme1) at=10u
.meas tran supply_change_pct param='(high_a/low_a-1)*100'

.end
