* behavioural proportional pump
.subckt cp_prop vdd vss up dn pump_en kp[2] kp[1] kp[0] ib_cpp vprop
.param iunit=75u
bcode code 0 v='u(v(kp[2])-0.5*vdd)*4 + u(v(kp[1])-0.5*vdd)*2 + u(v(kp[0])-0.5*vdd)'
bpump vprop vss i='iunit*(0.5 + v(code)*1.5/7) * u(v(pump_en)-0.5*vdd)
+ * (min(max(v(up)/vdd,0),1) - min(max(v(dn)/vdd,0),1))'
rib vdd ib_cpp 100k
.ends
