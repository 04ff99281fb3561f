// Holds reset with known pins and counts unknown outputs of the calibration logic after it.
`timescale 1ns / 1ps

module calibration_reset;

  localparam real PERIOD = 20.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       sleep = 1'b0;
  logic       cal_bypass = 1'b0;
  logic [4:0] ref_code = 5'd19;
  logic       replica_q = 1'b0;
  logic [4:0] code;
  logic       ready;
  logic       cal_we;
  logic       cal_re;
  logic       cal_row;
  logic       cal_data;

  int unknowns = 0;
  int checks = 0;

  calibration dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // REPLICA COLUMN
  // The 1 of row 0 trips at code 8 and the 0 of row 1 at code 24, so a search ends in a window
  // that the logic takes. The output follows a read 4 ns after the rising edge.
  always @(posedge clk) begin
    if (cal_re === 1'b1) begin
      replica_q <= #4 (code >= (cal_row ? 5'd24 : 5'd8));
    end
  end

  // CHECKS
  task automatic check_outputs(input string where);
    logic [9:0] outputs;
    outputs = {code, ready, cal_we, cal_re, cal_row, cal_data};
    checks++;
    for (int i = 0; i < $bits(outputs); i++) begin
      if ($isunknown(outputs[i])) begin
        unknowns++;
        $display("unknown output bit %0d at %0t ns, %s", i, $time, where);
      end
    end
  endtask

  // Pins change 1 ns after the falling edge, to keep clear of the logic's own edge.
  task automatic after_fall(input int cycles);
    repeat (cycles) @(negedge clk);
    #1;
  endtask

  task automatic run_reset(input string name, input logic bypass, input logic sleep_at_release,
                           input int cycles_after);
    rst_n = 1'b0;
    cal_bypass = bypass;
    sleep = sleep_at_release;
    after_fall(4);
    check_outputs({name, ", reset held"});
    rst_n = 1'b1;
    for (int cycle = 0; cycle < cycles_after; cycle++) begin
      after_fall(1);
      check_outputs($sformatf("%s, cycle %0d after release", name, cycle + 1));
      if (sleep_at_release && cycle == 5) sleep = 1'b0;
    end
  endtask

  // SEQUENCE
  // The first reset is held from time zero, as at power-up.
  initial begin
    run_reset("SLEEP low", 1'b0, 1'b0, 80);
    if (ready !== 1'b1) begin
      $display("READY did not rise after the search");
      unknowns++;
    end
    run_reset("SLEEP high at release", 1'b0, 1'b1, 80);
    run_reset("CAL_BYPASS high", 1'b1, 1'b0, 12);
    run_reset("CAL_BYPASS high, SLEEP high at release", 1'b1, 1'b1, 12);
    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
