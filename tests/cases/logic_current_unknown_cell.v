module tiny (a,
    clk,
    rst_n,
    y,
    q);
 input a;
 input clk;
 input rst_n;
 output y;
 output [1:0] q;

 wire \pipe[0] ;
 wire _1_;

 sky130_fd_sc_hd__dfrtp_1 \pipe[0]$_DFF_PN0_  (.CLK(clk),
    .D(a),
    .RESET_B(rst_n),
    .Q(\pipe[0] ));
 sky130_fd_sc_hd__inv_9 _5_ (.A(\pipe[0] ),
    .Y(_1_));
 sky130_fd_sc_hd__dfxbp_1 _6_ (.CLK(clk),
    .D(_1_),
    .Q(q[1]),
    .Q_N());
 sky130_fd_sc_hd__fill_1 FILLER_0_0 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 assign q[0] = \pipe[0] ;
 assign y = _1_;
endmodule
