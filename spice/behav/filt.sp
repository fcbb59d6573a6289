* behavioural loop filter
.subckt filt vdd vss vint vprop vcm vlo vmid vhi vcmp vcmn pre[1] pre[0] pcal[1] pcal[0]
ci vint vss 100p
rp vprop vcm 10k
cp vprop vss 1p
bpre vint vss i='1m*(u(v(pre[0])-0.5*vdd)*(1-u(v(pre[1])-0.5*vdd))*(v(vint)-v(vlo))
+ + (1-u(v(pre[0])-0.5*vdd))*u(v(pre[1])-0.5*vdd)*(v(vint)-v(vmid))
+ + u(v(pre[0])-0.5*vdd)*u(v(pre[1])-0.5*vdd)*(v(vint)-v(vhi)))'
bcal vprop vss i='1m*(u(v(pcal[0])-0.5*vdd)*(1-u(v(pcal[1])-0.5*vdd))*(v(vprop)-v(vcmp))
+ + (1-u(v(pcal[0])-0.5*vdd))*u(v(pcal[1])-0.5*vdd)*(v(vprop)-v(vcmn)))'
.ends
