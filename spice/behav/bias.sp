* behavioural bias
.subckt bias vdd vss bias_en vlo vmid vhi vcm vcmp vcmn ib_cpi ib_cpp ib_vco ib_cmp ib_buf ready
elo vlo vss vdd vss 0.35
emid vmid vss vdd vss 0.5
ehi vhi vss vdd vss 0.65
ecm vcm vss vdd vss 0.5
ecmp vcmp vss vdd vss 0.58333
ecmn vcmn vss vdd vss 0.41667
bcpi ib_cpi vss i='10u*u(v(bias_en)-0.5*vdd)*min(max(v(ib_cpi)/0.1,0),1)'
bcpp ib_cpp vss i='10u*u(v(bias_en)-0.5*vdd)*min(max(v(ib_cpp)/0.1,0),1)'
bvco ib_vco vss i='10u*u(v(bias_en)-0.5*vdd)*min(max(v(ib_vco)/0.1,0),1)'
bcmp ib_cmp vss i='10u*u(v(bias_en)-0.5*vdd)*min(max(v(ib_cmp)/0.1,0),1)'
bbuf ib_buf vss i='10u*u(v(bias_en)-0.5*vdd)*min(max(v(ib_buf)/0.1,0),1)'
* ready about 1 us after bias_en, as the schematic's flag
rready bias_en ready_delay 100k
cready ready_delay vss 14p
bready ready vss v='v(vdd,vss)*u(v(ready_delay,vss)-0.5*vdd)'
.ends
