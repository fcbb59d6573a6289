* behavioural oscillator, parameters fitted to the oscillator bench at one corner
* out carries the ring frequency in GHz as a level, which the behavioural divider integrates,
* so that no node of the settling run switches at the ring frequency
.subckt vco vdd vss vint vprop band_th[14] band_th[13] band_th[12] band_th[11] band_th[10] band_th[9]
+ band_th[8] band_th[7] band_th[6] band_th[5] band_th[4] band_th[3] band_th[2] band_th[1] band_th[0]
+ ring_en ib_vco out
.param fzero=1.0e9 step=1.065 kint=350e6 kprop=-150e6 vmid_fit={0.5*vdd} vcm_fit={0.5*vdd}
bband units 0 v='u(v(band_th[14])-0.5*vdd)+u(v(band_th[13])-0.5*vdd)+u(v(band_th[12])-0.5*vdd)
+ +u(v(band_th[11])-0.5*vdd)+u(v(band_th[10])-0.5*vdd)+u(v(band_th[9])-0.5*vdd)
+ +u(v(band_th[8])-0.5*vdd)+u(v(band_th[7])-0.5*vdd)+u(v(band_th[6])-0.5*vdd)
+ +u(v(band_th[5])-0.5*vdd)+u(v(band_th[4])-0.5*vdd)+u(v(band_th[3])-0.5*vdd)
+ +u(v(band_th[2])-0.5*vdd)+u(v(band_th[1])-0.5*vdd)+u(v(band_th[0])-0.5*vdd)'
bfreq outi vss v='(fzero*pwr(step,-v(units)) + kint*(v(vint)-vmid_fit) + kprop*(v(vprop)-vcm_fit))*1e-9
+ * u(v(ring_en)-0.5*vdd)'
rout outi out 100
rib vdd ib_vco 100k
.ends
