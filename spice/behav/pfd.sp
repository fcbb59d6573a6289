* behavioural phase-frequency detector
.subckt pfd vdd vss ref fb pfd_en up dn late wide
aref [ref fb pfd_en] [dref dfb den] pfd_adc
ahi dhigh pfd_one
aenb den denb pfd_inv
aup dhigh dref dhigh_n drst dup dup_n pfd_ff
adn dhigh dfb dhigh_n drst ddn ddn_n pfd_ff
aand [dup ddn] dboth pfd_and
adly dboth dboth_late pfd_reset_delay
aor [dboth_late denb] drst pfd_or
aany [dup ddn] dany pfd_or
arefn dref drefn pfd_inv
alate dany drefn dhigh_n denb dlate dlate_n pfd_ff
awdly dany dany_late pfd_wide_delay
awide dany dany_late dhigh_n denb dwide dwide_n pfd_ff
aout [dup ddn dlate dwide] [up dn late wide] pfd_dac
.model pfd_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.model pfd_one d_pullup
.model pfd_inv d_inverter(rise_delay=10p fall_delay=10p)
.model pfd_and d_and(rise_delay=20p fall_delay=20p)
.model pfd_or d_or(rise_delay=20p fall_delay=20p)
.model pfd_reset_delay d_buffer(rise_delay=250p fall_delay=20p)
.model pfd_wide_delay d_buffer(rise_delay=1250p fall_delay=20p)
.model pfd_ff d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=20p fall_delay=20p)
ahin dhigh_n pfd_zero
.model pfd_zero d_pulldown
.ends
