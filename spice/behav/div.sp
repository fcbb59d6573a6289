* behavioural divider, the ratio comes from the parameter ratio_fit and not from the pins
.subckt div vdd vss clk ratio[2] ratio[1] ratio[0] div_rst fb fbq
.param ratio_fit=13
ain [clk div_rst] [dclk drst] div_adc
arstn drst drstn div_inv
agate [dclk drstn] dgated div_and
adiv dgated dfb div_count
aq dfb dfbq div_four
aout [dfb dfbq] [fb fbq] div_dac
.model div_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model div_dac dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.model div_inv d_inverter(rise_delay=5p fall_delay=5p)
.model div_and d_and(rise_delay=5p fall_delay=5p)
.model div_count d_fdiv(div_factor={ratio_fit} high_cycles={floor(ratio_fit/2)} i_count={floor(ratio_fit/2)} rise_delay=100p fall_delay=100p)
.model div_four d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=50p fall_delay=50p)
.ends
