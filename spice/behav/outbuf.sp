* behavioural output buffer
.subckt outbuf vdd vss in ring_en ib_buf clk_p clk_n
bp pi vss v='v(vdd)*(0.5+0.5*tanh((v(in)-0.5*v(vdd))/0.3))*u(v(ring_en)-0.5*vdd)'
bn ni vss v='v(vdd)-v(pi)'
rp pi clk_p 100
rn ni clk_n 100
rib vdd ib_buf 100k
.ends
