module niptac_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       write,
  output logic [7:0] rdata,

  input  logic       lock,
  input  logic [2:0] state,
  input  logic [3:0] band,
  input  logic [2:0] kp,
  input  logic [2:0] ki,
  input  logic       set_lol,
  input  logic       set_nofit,
  input  logic       set_nostart,

  output logic       enable,
  output logic       standby,
  output logic       track,
  output logic       manual,
  output logic [3:0] divide,
  output logic       ratio_written,
  output logic       band_written,
  output logic       trim_written,
  output logic [3:0] band_set,
  output logic [2:0] kp_set,
  output logic [2:0] ki_set,
  output logic       lol,
  output logic       nofit,
  output logic       nostart,
  output logic       err
);
  localparam logic [2:0] CTRL = 3'd0, RATIO = 3'd1, BAND = 3'd2, TRIM = 3'd3, STATUS = 3'd4;

  logic ratio_valid;
  assign ratio_valid = wdata >= 8'd10 && wdata <= 8'd13;

  // control and ratio
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {manual, track, standby, enable} <= 4'b0000;
      divide        <= 4'd13;
      ratio_written <= 1'b0;
      band_written  <= 1'b0;
      trim_written  <= 1'b0;
      band_set      <= 4'd8;
      kp_set        <= 3'd2;
      ki_set        <= 3'd1;
    end else begin
      ratio_written <= 1'b0;
      band_written  <= write && addr == BAND;
      trim_written  <= write && addr == TRIM;
      if (write && addr == BAND)
        band_set <= wdata[3:0];
      if (write && addr == TRIM)
        {ki_set, kp_set} <= wdata[5:0];
      if (write && addr == CTRL)
        {manual, track, standby, enable} <= wdata[3:0];
      if (write && addr == RATIO && ratio_valid) begin
        divide        <= wdata[3:0];
        ratio_written <= 1'b1;
      end
    end

  // sticky status, a set wins over a clear in the same cycle
  logic clear;
  assign clear = write && addr == STATUS;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {err, nostart, nofit, lol} <= 4'b0000;
    end else begin
      lol     <= set_lol     | (lol     & ~(clear & wdata[1]));
      nofit   <= set_nofit   | (nofit   & ~(clear & wdata[2]));
      nostart <= set_nostart | (nostart & ~(clear & wdata[3]));
      err     <= (write && addr == RATIO && !ratio_valid) | (err & ~(clear & wdata[4]));
    end

  // read
  always_comb
    case (addr)
      CTRL:    rdata = {4'b0000, manual, track, standby, enable};
      RATIO:   rdata = {4'b0000, divide};
      BAND:    rdata = {4'b0000, band};
      TRIM:    rdata = {2'b00, ki, kp};
      STATUS:  rdata = {state, err, nostart, nofit, lol, lock};
      default: rdata = 8'h00;
    endcase
endmodule
