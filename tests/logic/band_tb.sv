`timescale 1ns / 1ps
module band_tb;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [8:0] hi_0, lo_0, hi_1, lo_1, hi_2, lo_2;
  logic       valid_1, valid_2;
  logic [2:0] heat;
  logic [1:0] kept;
  logic       done;
  logic [31:0] seed = 32'd2463534242;

  niptac_band dut (.*);

  always #10 clk = ~clk;

  // xorshift, so the stimulus does not depend on the simulator's generator
  function automatic int unsigned draw(input int unsigned range);
    seed = seed ^ (seed << 13);
    seed = seed ^ (seed >> 17);
    seed = seed ^ (seed << 5);
    return seed % range;
  endfunction

  function automatic logic [8:0] near(input int value, input int spread);
    int result;
    result = value + int'(draw(2 * spread + 1)) - spread;
    return 9'(result < 0 ? 0 : result > 511 ? 511 : result);
  endfunction

  task automatic choose();
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    @(posedge done);
    @(negedge clk);
    $display("choice %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", hi_0, lo_0, hi_1, lo_1, hi_2, lo_2, valid_1, valid_2,
             heat, kept);
  endtask

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // neighbours about 6.5% apart, vlo/vhi ratios across every heat level
    for (int n = 0; n < 3000; n++) begin
      hi_0 = 9'(90 + draw(180));
      lo_0 = 9'((int'(hi_0) * (590 + int'(draw(200)))) / 1024);
      hi_1 = near(int'(hi_0) * 1091 / 1024, 3);
      lo_1 = near(int'(lo_0) * 1091 / 1024, 3);
      hi_2 = near(int'(hi_0) * 961 / 1024, 3);
      lo_2 = near(int'(lo_0) * 961 / 1024, 3);
      valid_1 = draw(8) != 0;
      valid_2 = !valid_1 || draw(8) != 0;
      choose();
    end

    // equal counts, so equal margins, in every pair of candidates
    for (int n = 0; n < 200; n++) begin
      hi_0 = 9'(90 + draw(180));
      lo_0 = 9'((int'(hi_0) * (590 + int'(draw(200)))) / 1024);
      {valid_1, valid_2} = 2'b11;
      {hi_1, lo_1, hi_2, lo_2} = {hi_0, lo_0, near(int'(hi_0), 2), near(int'(lo_0), 2)};
      choose();
      {hi_1, lo_1, hi_2, lo_2} = {near(int'(hi_0), 2), near(int'(lo_0), 2), hi_0, lo_0};
      choose();
      {hi_1, lo_1} = {hi_2, lo_2};
      choose();
    end

    // the extremes of the counts
    for (int n = 0; n < 64; n++) begin
      {hi_0, lo_0, hi_1, lo_1, hi_2, lo_2} = {6{9'(n[0] ? 511 : 0)}};
      hi_0 = n[1] ? 9'd511 : 9'd0;
      lo_1 = n[2] ? 9'd511 : 9'd1;
      hi_2 = n[3] ? 9'd511 : 9'd2;
      lo_0 = n[4] ? 9'd511 : 9'd0;
      {valid_1, valid_2} = n[5] ? 2'b11 : 2'b10;
      choose();
    end
    $display("end");
    $finish;
  end
endmodule
