module stopped;
  initial $fatal(1, "stopped");
endmodule
