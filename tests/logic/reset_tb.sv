`timescale 1ns / 1ps
module reset_tb;
  logic        clk = 1'b0;
  logic        rst_n;
  logic [2:0]  addr = 3'd0;
  logic [7:0]  wdata = 8'd0;
  logic        write = 1'b0;
  logic [7:0]  rdata;
  logic        late = 1'b0, wide = 1'b0, vint_hi = 1'b0, vint_lo = 1'b0, fbq = 1'b0, bias_ready = 1'b0;
  logic [14:0] band_th;
  logic [2:0]  ratio, kp, ki;
  logic        bias_en, ring_en, pump_en, pfd_en, div_rst, lock, lol;
  logic [1:0]  pre, pcal;
  int          unknown = 0;
  int          checked = 0;
  int          wrong = 0;

  niptac_ctrl dut (.*);

  always #10 clk = ~clk;

  task automatic check(input string when);
    logic [41:0] all;
    all = {band_th, ratio, kp, ki, bias_en, ring_en, pump_en, pfd_en, div_rst, pre, pcal, lock, lol, rdata};
    checked++;
    if ($isunknown(all)) begin
      unknown++;
      $display("unknown output %s: %b", when, all);
    end
  endtask

  initial begin
    // reset with no clock edge, then with edges
    rst_n = 1'b0;
    #1;
    for (int a = 0; a < 8; a++) begin
      addr = 3'(a);
      #1 check($sformatf("in reset, addr %0d", a));
    end
    repeat (4) @(posedge clk);
    #1 check("in reset after clock edges");

    rst_n = 1'b1;
    for (int cycle = 0; cycle < 200; cycle++) begin
      @(negedge clk);
      addr = 3'(cycle % 8);
      #1 check($sformatf("cycle %0d after reset", cycle));
    end

    // reset values
    addr = 3'd1;
    #1 if (rdata !== 8'd13 || ratio !== 3'd5 || kp !== 3'd2 || ki !== 3'd1 || band_th !== 15'h00ff) begin
      wrong++;
      $display("reset values wrong: ratio register %0d, ratio %0d, kp %0d, ki %0d, band %b", rdata, ratio, kp, ki, band_th);
    end

    // enable with the ring toggling fbq
    @(negedge clk);
    write = 1'b1; addr = 3'd0; wdata = 8'h05;
    @(negedge clk);
    write = 1'b0;
    for (int cycle = 0; cycle < 400; cycle++) begin
      @(negedge clk);
      fbq = cycle[1];
      bias_ready = cycle > 40;
      addr = 3'(cycle % 8);
      #1 check($sformatf("cycle %0d after enable", cycle));
    end

    $display("checked = %0d", checked);
    $display("unknown = %0d", unknown);
    $display("wrong = %0d", wrong);
    $finish;
  end
endmodule
