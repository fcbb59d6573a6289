module niptac_track (
  input  logic clk,
  input  logic rst_n,
  input  logic run,
  input  logic vint_hi,
  input  logic vint_lo,
  output logic faster,
  output logic slower,
  output logic quiet
);
  logic [3:0] hi_run, lo_run;
  logic [7:0] hold;

  assign quiet  = hold == 8'd0;
  assign faster = run && quiet && hi_run[3];
  assign slower = run && quiet && lo_run[3] && !hi_run[3];

  // comparator held for 8 cycles
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      hi_run <= '0;
      lo_run <= '0;
    end else if (!run || faster || slower) begin
      hi_run <= '0;
      lo_run <= '0;
    end else begin
      hi_run <= vint_hi ? hi_run + {3'd0, !hi_run[3]} : 4'd0;
      lo_run <= vint_lo ? lo_run + {3'd0, !lo_run[3]} : 4'd0;
    end

  // 256 cycles between steps
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      hold <= '0;
    else if (faster || slower)
      hold <= 8'd255;
    else if (!quiet)
      hold <= hold - 8'd1;
endmodule
