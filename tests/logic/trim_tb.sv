`timescale 1ns / 1ps
module trim_tb;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        load = 1'b0, faster = 1'b0, slower = 1'b0;
  logic [15:0] kp_measured, ramp_measured;
  logic [15:0] kp_count, ramp_count;
  logic [2:0]  kp, ki;
  logic        done;

  niptac_trim dut (.*);

  always #10 clk = ~clk;

  task automatic settle();
    @(posedge done);
    @(negedge clk);
  endtask

  task automatic band_step(input int direction);
    @(negedge clk);
    faster = direction < 0;
    slower = direction > 0;
    @(negedge clk);
    faster = 1'b0;
    slower = 1'b0;
    settle();
  endtask

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // codes over a grid of count pairs
    for (int p = 0; p <= 4095; p += (p < 200 ? 1 : 97)) begin
      for (int r = 0; r <= 4095; r += (r < 300 ? 7 : 331)) begin
        @(negedge clk);
        kp_measured = 16'(p);
        ramp_measured = 16'(r);
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        settle();
        $display("code %0d %0d %0d %0d", p, r, kp, ki);
      end
    end

    // band steps from a few starting pairs, four faster, then eight slower
    for (int p = 20; p <= 400; p += 38) begin
      for (int r = 15; r <= 1500; r += 297) begin
        @(negedge clk);
        kp_measured = 16'(p);
        ramp_measured = 16'(r);
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        settle();
        for (int s = 0; s < 12; s++) begin
          band_step(s < 4 ? -1 : 1);
          $display("step %0d %0d %0d %0d %0d %0d %0d", p, r, s < 4 ? -1 : 1, kp_count, ramp_count, kp, ki);
        end
      end
    end
    $display("end");
    $finish;
  end
endmodule
