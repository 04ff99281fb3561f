module calibration (clk,
    a,
    q);
 input clk;
 input a;
 output q;

 wire n1;
 wire n2;

 sky130_fd_sc_hd__inv_1 _1_ (.A(a),
    .Y(n1));
 sky130_fd_sc_hd__inv_1 \state[0]$_DFF_  (.A(n1),
    .Y(n2));
 sky130_fd_sc_hd__dfrtp_1 \trial[3]$_DFFE_NN0P_  (.CLK(clk),
    .D(n2),
    .RESET_B(a),
   