module niptac_lock (
  input  logic clk,
  input  logic rst_n,
  input  logic closed,
  input  logic nofit,
  input  logic late,
  input  logic wide,
  input  logic vint_hi,
  input  logic vint_lo,
  output logic lock,
  output logic lost,
  output logic settled
);
  logic [4:0]  clean_run, quiet_run;
  logic [63:0] history;
  logic [6:0]  late_count;
  logic        clean;

  assign clean   = !wide && !vint_hi && !vint_lo;
  assign settled = quiet_run[4];

  // runs of clean cycles, saturating at 16
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      clean_run <= '0;
      quiet_run <= '0;
    end else if (!closed || lost) begin
      clean_run <= '0;
      quiet_run <= '0;
    end else begin
      clean_run <= !clean ? 5'd0 : clean_run + {4'd0, !clean_run[4]};
      quiet_run <= wide   ? 5'd0 : quiet_run + {4'd0, !quiet_run[4]};
    end

  // late cycles within the last 64, counted only while locked
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history    <= '0;
      late_count <= '0;
    end else if (!lock || lost) begin
      history    <= '0;
      late_count <= '0;
    end else begin
      history    <= {history[62:0], late};
      late_count <= late_count + {6'd0, late} - {6'd0, history[63]};
    end

  assign lost = lock && late_count >= 7'd8;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      lock <= 1'b0;
    else if (!closed || nofit || lost)
      lock <= 1'b0;
    else if (clean_run[4])
      lock <= 1'b1;
endmodule
