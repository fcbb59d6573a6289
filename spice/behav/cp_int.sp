* behavioural integral pump
.subckt cp_int vdd vss up dn pump_en ki[2] ki[1] ki[0] ib_cpi vint
.param iunit=50u
bcode code 0 v='u(v(ki[2])-0.5*vdd)*4 + u(v(ki[1])-0.5*vdd)*2 + u(v(ki[0])-0.5*vdd)'
bpump vint vss i='-iunit*(0.6 + v(code)/7) * u(v(pump_en)-0.5*vdd)
+ * (min(max(v(up)/vdd,0),1) - min(max(v(dn)/vdd,0),1))'
rib vdd ib_cpi 100k
.ends
