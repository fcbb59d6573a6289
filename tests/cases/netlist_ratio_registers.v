  sky130_fd_sc_hd__dfstp_1 \regs.divide[0]$_DFFE_PN1P_  (
    .CLK(clk),
    .D(_1406_),
    .Q(\divide[0] ),
    .SET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 \regs.divide[1]$_DFFE_PN0P_  (
    .CLK(clk),
    .D(_1405_),
    .Q(\divide[1] ),
    .RESET_B(rst_n)
  );
