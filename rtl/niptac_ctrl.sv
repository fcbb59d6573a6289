module niptac_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        write,
  output logic [7:0]  rdata,
  input  logic        late,
  input  logic        wide,
  input  logic        vint_hi,
  input  logic        vint_lo,
  input  logic        fbq,
  input  logic        bias_ready,
  output logic [14:0] band_th,
  output logic [2:0]  ratio,
  output logic [2:0]  kp,
  output logic [2:0]  ki,
  output logic        bias_en,
  output logic        ring_en,
  output logic        pump_en,
  output logic        pfd_en,
  output logic        div_rst,
  output logic [1:0]  pre,
  output logic [1:0]  pcal,
  output logic        lock,
  output logic        lol
);
  logic       late_s, wide_s, hi_s, lo_s, fbq_s, fbq_last, ready_s, locked;
  logic       enable, standby, track, manual;
  logic [3:0] divide, band, band_set;
  logic [2:0] kp_set, ki_set, state_code;
  logic       ratio_written, band_written, trim_written;
  logic       nofit, nostart, err;
  logic       set_nofit, set_nostart;
  logic       closed, lost, settled, faster, slower, quiet;

  // comparator levels, the bias flag and the divided clock
  niptac_sync #(.WIDTH(6)) sync (
    .clk, .rst_n,
    .d({late, wide, vint_hi, vint_lo, bias_ready, fbq}),
    .q({late_s, wide_s, hi_s, lo_s, ready_s, fbq_s})
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) fbq_last <= 1'b0;
    else        fbq_last <= fbq_s;

  niptac_regs regs (
    .clk, .rst_n, .addr, .wdata, .write, .rdata,
    .lock, .state(state_code), .band, .kp, .ki,
    .set_lol(lost), .set_nofit, .set_nostart,
    .enable, .standby, .track, .manual, .divide,
    .ratio_written, .band_written, .trim_written, .band_set, .kp_set, .ki_set,
    .lol, .nofit, .nostart, .err
  );

  niptac_seq seq (
    .clk, .rst_n,
    .enable, .standby, .manual, .ratio_written, .band_written, .trim_written,
    .band_set, .kp_set, .ki_set,
    .ready(ready_s), .fbq_rise(fbq_s && !fbq_last), .lock, .lost, .faster, .slower, .quiet,
    .band, .kp, .ki, .bias_en, .ring_en, .pump_en, .pfd_en, .div_rst, .pre, .pcal,
    .closed, .state_code, .set_nofit, .set_nostart
  );

  niptac_lock detect (
    .clk, .rst_n,
    .closed(closed && pfd_en && pump_en), .nofit,
    .late(late_s), .wide(wide_s), .vint_hi(hi_s), .vint_lo(lo_s),
    .lock(locked), .lost, .settled
  );

  // the flag falls on the edge that opens the loop, not one cycle later
  assign lock = locked && pfd_en && pump_en && !nofit;

  // tracking is frozen while the loop is open
  niptac_track tracker (
    .clk, .rst_n,
    .run(track && closed && pfd_en && pump_en && !nofit && (lock || settled)),
    .vint_hi(hi_s), .vint_lo(lo_s),
    .faster, .slower, .quiet
  );

  assign ratio = 3'(divide - 4'd8);

  always_comb
    for (int i = 0; i < 15; i++)
      band_th[i] = i < band;
endmodule
