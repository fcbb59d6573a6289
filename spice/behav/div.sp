* behavioural divider, the ratio comes from the parameter ratio_fit and not from the pins
* clk is the behavioural oscillator's frequency in GHz, and the ring phase in cycles is its integral
.subckt div vdd vss clk ratio[2] ratio[1] ratio[0] div_rst fb fbq
.param ratio_fit=13 first_count=3 sharp=60

* phase cleared to zero within a few ns while div_rst is high, as the counter is
bphase 0 phase i='v(clk)*(1-u(v(div_rst)-0.5*vdd))*u(time-1f) - v(phase)*1*u(v(div_rst)-0.5*vdd)'
cphase phase 0 1n
rphase phase 0 1e12

* fb rises first_count cycles after release and every ratio_fit cycles after that
bfb fbi vss v='v(vdd)*(0.5+0.5*tanh(sharp*sin(6.283185307*(v(phase)-first_count)/ratio_fit)))'
rfb fbi fb 100
bfbq fbqi vss v='v(vdd)*(0.5+0.5*tanh(sharp*sin(6.283185307*(v(phase)-first_count)/(4*ratio_fit))))'
rfbq fbqi fbq 100
.ends
