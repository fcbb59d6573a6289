window comparator testbench

vsup vdd 0 {vdd}
vsup_cmp vdd_cmp 0 {vdd}
ren vdd en 1k
xbias vdd 0 en vlo vmid vhi vcm vcmp vcmn ib_cpi ib_cpp ib_vco ib_cmp ib_buf bias_ready bias
vm_ib ib_cmp ib_cmp_m 0

* slow sweeps of the integrating node across vhi, then across vlo
vsweep sweep 0 pwl(0 {0.65*vdd-0.03} 2u {0.65*vdd-0.03} 22u {0.65*vdd+0.03} 42u {0.65*vdd-0.03}
+ 44u {0.35*vdd+0.03} 46u {0.35*vdd+0.03} 66u {0.35*vdd-0.03} 86u {0.35*vdd+0.03})
rsweep sweep vint 1k
cint vint 0 100p
vm_vint vint vint_m 0
xa vdd_cmp 0 vint_m vlo vhi ib_cmp_m hi lo wcmp
xla1 vdd hi next_stage
xla2 vdd lo next_stage

* steps of 50 mV ending 20 mV past each threshold, for the delays
vstep step 0 pwl(0 {0.65*vdd-0.03} 3u {0.65*vdd-0.03} 3.00005u {0.65*vdd+0.02} 5u {0.65*vdd+0.02}
+ 5.00005u {0.65*vdd-0.03} 7u {0.65*vdd-0.03} 7.00005u {0.35*vdd+0.03} 9u {0.35*vdd+0.03}
+ 9.00005u {0.35*vdd-0.02} 11u {0.35*vdd-0.02} 11.00005u {0.35*vdd+0.03})
rstep step vint_step 1k
xb vdd 0 vint_step vlo vhi ib_buf hi_step lo_step wcmp
xlb1 vdd hi_step next_stage
xlb2 vdd lo_step next_stage

* synchroniser input and its wire
.subckt next_stage vdd in
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.453 nrs=0.453 sa=0 sb=0 sd=0 mult=1 m=1
xn out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
cwire in 0 5f
.ends

bdh dh 0 v='v(vint)-v(vhi)'
bdl dl 0 v='v(vint)-v(vlo)'

.tran 5n 86u 0 20n

.meas tran hi_rise_v find v(dh) when v(hi)='vdd/2' rise=1
.meas tran hi_fall_v find v(dh) when v(hi)='vdd/2' fall=1
.meas tran lo_rise_v find v(dl) when v(lo)='vdd/2' rise=1
.meas tran lo_fall_v find v(dl) when v(lo)='vdd/2' fall=1
.meas tran hi_rise_mv param='hi_rise_v*1e3'
.meas tran hi_fall_mv param='hi_fall_v*1e3'
.meas tran lo_rise_mv param='lo_rise_v*1e3'
.meas tran lo_fall_mv param='lo_fall_v*1e3'
.meas tran hi_hyst_mv param='(hi_rise_v-hi_fall_v)*1e3'
.meas tran lo_hyst_mv param='(lo_fall_v-lo_rise_v)*1e3'
.meas tran hi_offset_mv param='(hi_rise_v+hi_fall_v)*500'
.meas tran lo_offset_mv param='(lo_rise_v+lo_fall_v)*500'

.meas tran hi_delay_rise trig at=3u targ v(hi_step) val='vdd/2' rise=1
.meas tran hi_delay_fall trig at=5u targ v(hi_step) val='vdd/2' fall=1
.meas tran lo_delay_rise trig at=9u targ v(lo_step) val='vdd/2' rise=1
.meas tran lo_delay_fall trig at=11u targ v(lo_step) val='vdd/2' fall=1
.meas tran delay_ns param='max(max(hi_delay_rise,hi_delay_fall),max(lo_delay_rise,lo_delay_fall))*1e9'

.meas tran supply_a avg i(vsup_cmp) from=1u to=2u
.meas tran supply_ua param='-supply_a*1e6'
.meas tran ib_a avg i(vm_ib) from=1u to=2u
.meas tran ib_cmp_ua param='-ib_a*1e6'
.meas tran vint_a avg i(vm_vint) from=1u to=2u
.meas tran vint_pa param='abs(vint_a)*1e12'

.end
