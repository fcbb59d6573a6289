module niptac_tb (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        write,
  input  logic [5:0]  levels,
  output logic [42:0] outputs,
  output logic [15:0] seq_kp_count,
  output logic [15:0] seq_ramp_count,
  output logic [15:0] rule_kp_count,
  output logic [15:0] rule_ramp_count,
  output logic [3:0]  seq_found,
  output logic [8:0]  seq_hi_0,
  output logic [8:0]  seq_lo_0,
  output logic [8:0]  seq_hi_1,
  output logic [8:0]  seq_lo_1,
  output logic [8:0]  seq_hi_2,
  output logic [8:0]  seq_lo_2
);
  logic [7:0]  rdata;
  logic [14:0] band_th;
  logic [2:0]  ratio, kp, ki;
  logic        bias_en, ring_en, pump_en, pfd_en, div_rst, lock, lol;
  logic [1:0]  pre, pcal;

  niptac_ctrl dut (
    .clk, .rst_n, .addr, .wdata, .write, .rdata,
    .late(levels[4]), .wide(levels[3]), .vint_hi(levels[2]), .vint_lo(levels[1]), .fbq(levels[0]),
    .bias_ready(levels[5]),
    .band_th, .ratio, .kp, .ki, .bias_en, .ring_en, .pump_en, .pfd_en, .div_rst, .pre, .pcal, .lock, .lol
  );

  assign outputs = {rdata, band_th, ratio, kp, ki, bias_en, ring_en, pump_en, pfd_en, div_rst, pre, pcal, lock, lol};

  // measured counts, read by name from the flat netlist; synthesis drops the top three bits of the
  // sequencer's copies, which its 13-bit counter never sets
  assign seq_kp_count = {3'd0, dut.\seq.kp_count[12] , dut.\seq.kp_count[11] , dut.\seq.kp_count[10] , dut.\seq.kp_count[9] , dut.\seq.kp_count[8] , dut.\seq.kp_count[7] , dut.\seq.kp_count[6] , dut.\seq.kp_count[5] , dut.\seq.kp_count[4] , dut.\seq.kp_count[3] , dut.\seq.kp_count[2] , dut.\seq.kp_count[1] , dut.\seq.kp_count[0] };
  assign seq_ramp_count = {3'd0, dut.\seq.ramp_count[12] , dut.\seq.ramp_count[11] , dut.\seq.ramp_count[10] , dut.\seq.ramp_count[9] , dut.\seq.ramp_count[8] , dut.\seq.ramp_count[7] , dut.\seq.ramp_count[6] , dut.\seq.ramp_count[5] , dut.\seq.ramp_count[4] , dut.\seq.ramp_count[3] , dut.\seq.ramp_count[2] , dut.\seq.ramp_count[1] , dut.\seq.ramp_count[0] };
  assign rule_kp_count = {dut.\seq.rule.kp_count[15] , dut.\seq.rule.kp_count[14] , dut.\seq.rule.kp_count[13] , dut.\seq.rule.kp_count[12] , dut.\seq.rule.kp_count[11] , dut.\seq.rule.kp_count[10] , dut.\seq.rule.kp_count[9] , dut.\seq.rule.kp_count[8] , dut.\seq.rule.kp_count[7] , dut.\seq.rule.kp_count[6] , dut.\seq.rule.kp_count[5] , dut.\seq.rule.kp_count[4] , dut.\seq.rule.kp_count[3] , dut.\seq.rule.kp_count[2] , dut.\seq.rule.kp_count[1] , dut.\seq.rule.kp_count[0] };
  assign rule_ramp_count = {dut.\seq.rule.ramp_count[15] , dut.\seq.rule.ramp_count[14] , dut.\seq.rule.ramp_count[13] , dut.\seq.rule.ramp_count[12] , dut.\seq.rule.ramp_count[11] , dut.\seq.rule.ramp_count[10] , dut.\seq.rule.ramp_count[9] , dut.\seq.rule.ramp_count[8] , dut.\seq.rule.ramp_count[7] , dut.\seq.rule.ramp_count[6] , dut.\seq.rule.ramp_count[5] , dut.\seq.rule.ramp_count[4] , dut.\seq.rule.ramp_count[3] , dut.\seq.rule.ramp_count[2] , dut.\seq.rule.ramp_count[1] , dut.\seq.rule.ramp_count[0] };

  // band choice, whose counts are named after the ports of the unit that reads them
  assign seq_found = {dut.\seq.found[3] , dut.\seq.found[2] , dut.\seq.found[1] , dut.\seq.found[0] };
  assign seq_hi_0 = {dut.\seq.choice.hi_0[8] , dut.\seq.choice.hi_0[7] , dut.\seq.choice.hi_0[6] , dut.\seq.choice.hi_0[5] , dut.\seq.choice.hi_0[4] , dut.\seq.choice.hi_0[3] , dut.\seq.choice.hi_0[2] , dut.\seq.choice.hi_0[1] , dut.\seq.choice.hi_0[0] };
  assign seq_lo_0 = {dut.\seq.choice.lo_0[8] , dut.\seq.choice.lo_0[7] , dut.\seq.choice.lo_0[6] , dut.\seq.choice.lo_0[5] , dut.\seq.choice.lo_0[4] , dut.\seq.choice.lo_0[3] , dut.\seq.choice.lo_0[2] , dut.\seq.choice.lo_0[1] , dut.\seq.choice.lo_0[0] };
  assign seq_hi_1 = {dut.\seq.choice.hi_1[8] , dut.\seq.choice.hi_1[7] , dut.\seq.choice.hi_1[6] , dut.\seq.choice.hi_1[5] , dut.\seq.choice.hi_1[4] , dut.\seq.choice.hi_1[3] , dut.\seq.choice.hi_1[2] , dut.\seq.choice.hi_1[1] , dut.\seq.choice.hi_1[0] };
  assign seq_lo_1 = {dut.\seq.choice.lo_1[8] , dut.\seq.choice.lo_1[7] , dut.\seq.choice.lo_1[6] , dut.\seq.choice.lo_1[5] , dut.\seq.choice.lo_1[4] , dut.\seq.choice.lo_1[3] , dut.\seq.choice.lo_1[2] , dut.\seq.choice.lo_1[1] , dut.\seq.choice.lo_1[0] };
  assign seq_hi_2 = {dut.\seq.choice.hi_2[8] , dut.\seq.choice.hi_2[7] , dut.\seq.choice.hi_2[6] , dut.\seq.choice.hi_2[5] , dut.\seq.choice.hi_2[4] , dut.\seq.choice.hi_2[3] , dut.\seq.choice.hi_2[2] , dut.\seq.choice.hi_2[1] , dut.\seq.choice.hi_2[0] };
  assign seq_lo_2 = {dut.\seq.choice.lo_2[8] , dut.\seq.choice.lo_2[7] , dut.\seq.choice.lo_2[6] , dut.\seq.choice.lo_2[5] , dut.\seq.choice.lo_2[4] , dut.\seq.choice.lo_2[3] , dut.\seq.choice.lo_2[2] , dut.\seq.choice.lo_2[1] , dut.\seq.choice.lo_2[0] };
endmodule
