module niptac_tb (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        write,
  input  logic [5:0]  levels,
  output logic [42:0] outputs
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

  // one vector, so the bench reads every output in one access a cycle
  assign outputs = {rdata, band_th, ratio, kp, ki, bias_en, ring_en, pump_en, pfd_en, div_rst, pre, pcal, lock, lol};
endmodule
