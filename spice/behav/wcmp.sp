* behavioural window comparators
.subckt wcmp vdd vss vint vlo vhi ib_cmp vint_hi vint_lo
bhi vint_hi vss v='v(vdd)*(0.5+0.5*tanh((v(vint)-v(vhi))/2m))'
blo vint_lo vss v='v(vdd)*(0.5+0.5*tanh((v(vlo)-v(vint))/2m))'
rib vdd ib_cmp 100k
.ends
