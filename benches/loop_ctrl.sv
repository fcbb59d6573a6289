`timescale 1ns / 1ps

// register writes of the loop bench: ratio, band, trims, enable with manual and standby set, a wake, and with
// SLEEP set a second standby request on that step; the start then waits out the bias start-up time and
// bias_ready, so the loop closes well after the wake
module loop_ctrl #(
  parameter int RATIO = 13,
  parameter int BAND = 8,
  parameter int KP = 2,
  parameter int KI = 1,
  parameter int WAKE = 80,
  parameter int SLEEP = 0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        late, wide, vint_hi, vint_lo, fbq, bias_ready,
  output logic [14:0] band_th,
  output logic [2:0]  ratio,
  output logic [2:0]  kp, ki,
  output logic        bias_en, ring_en, pump_en, pfd_en, div_rst,
  output logic [1:0]  pre,
  output logic [1:0]  pcal,
  output logic        lock, lol
);
  logic [15:0] step;
  logic [2:0] addr;
  logic [7:0] wdata, rdata;
  logic       write;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step <= 0;
      write <= 0;
      addr <= 0;
      wdata <= 0;
    end else begin
      write <= step < 4 || step == WAKE || (SLEEP > 0 && step == SLEEP);
      if (SLEEP > 0 && step == SLEEP) begin
        addr <= 0;
        wdata <= 8'b0000_1011;
      end else
        case (step)
          0: begin addr <= 1; wdata <= RATIO; end
          1: begin addr <= 2; wdata <= BAND; end
          2: begin addr <= 3; wdata <= {2'b00, KI[2:0], KP[2:0]}; end
          3: begin addr <= 0; wdata <= 8'b0000_1011; end
          WAKE: begin addr <= 0; wdata <= 8'b0000_1001; end
          default: begin addr <= 4; wdata <= 0; end
        endcase
      if (step <= WAKE || step <= SLEEP) step <= step + 1;
    end

  niptac_ctrl ctrl (.clk, .rst_n, .addr, .wdata, .write, .rdata, .late, .wide, .vint_hi, .vint_lo, .fbq, .bias_ready,
                    .band_th, .ratio, .kp, .ki, .bias_en, .ring_en, .pump_en, .pfd_en, .div_rst,
                    .pre, .pcal, .lock, .lol);
endmodule
