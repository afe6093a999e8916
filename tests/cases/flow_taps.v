// Two rising and one falling counter bit on ck, one sample register and one other register on clk
module flow_taps (input ck, input clk, input rst_n, output q);
  wire a, b, c, s, near_clk, far_clk;
  sky130_fd_sc_hd__dfrtp_1 rise0 (.CLK(ck), .D(b), .RESET_B(rst_n), .Q(a));
  sky130_fd_sc_hd__dfrtp_1 rise1 (.CLK(ck), .D(a), .RESET_B(rst_n), .Q(b));
  sky130_fd_sc_hd__dfrtn_1 fall0 (.CLK_N(ck), .D(a), .RESET_B(rst_n), .Q(c));
  sky130_fd_sc_hd__clkbuf_1 near (.A(clk), .X(near_clk));
  sky130_fd_sc_hd__clkbuf_1 far (.A(clk), .X(far_clk));
  sky130_fd_sc_hd__dfrtp_1 sample0 (.CLK(near_clk), .D(c), .RESET_B(rst_n), .Q(s));
  sky130_fd_sc_hd__dfrtp_1 other0 (.CLK(far_clk), .D(s), .RESET_B(rst_n), .Q(q));
endmodule
