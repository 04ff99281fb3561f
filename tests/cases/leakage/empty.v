module calibration (clk);
 input clk;
endmodule
