module broken;
  initial $display("bench_failures = 0")
endmodule
