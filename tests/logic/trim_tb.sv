`timescale 1ns / 1ps
module trim_tb;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [11:0] kp_count;
  logic [8:0]  ki_count;
  logic [2:0]  kp, ki;
  logic        done;

  niptac_trim dut (.*);

  always #10 clk = ~clk;

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (int p = 0; p <= 4095; p += (p < 200 ? 1 : 97)) begin
      for (int i = 0; i <= 511; i += (i < 120 ? 3 : 61)) begin
        @(negedge clk);
        kp_count = 12'(p);
        ki_count = 9'(i);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        @(posedge done);
        @(negedge clk);
        $display("code %0d %0d %0d %0d", p, i, kp, ki);
      end
    end
    $display("end");
    $finish;
  end
endmodule
