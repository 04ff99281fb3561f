// One shmoo point on the model: calibration, then a checkerboard and its inverse written and read back.
`timescale 1ns/1ps

module shmoo;

  localparam int READY_LIMIT = 64;    // cycles from RST_N rising
  localparam int WAIT_LIMIT  = 200;   // cycles before a run without READY is given up

  real period_ns;

  logic        CLK = 1'b0, RST_N = 1'b0, SLEEP = 1'b0, WE = 1'b0, RE = 1'b0, CAL_BYPASS = 1'b0;
  logic [3:0]  ADDR = 4'd0;
  logic [15:0] DIN = 16'h0000;
  logic [4:0]  REF = 5'd0;
  logic [15:0] DOUT;
  logic        READY;

  arbor_hold dut (.*);

  initial begin
    if (!$value$plusargs("period_ns=%f", period_ns)) $fatal(1, "no +period_ns");
    if (period_ns <= 0.0) $fatal(1, "period_ns %f", period_ns);
    forever #(period_ns / 2.0) CLK = ~CLK;
  end

  int   ready_cycles;
  int   bits_correct;
  real  slowest_ns;

  function automatic logic [15:0] pattern(input int row, input logic inverse);
    pattern = (row % 2 == 0 ? 16'haaaa : 16'h5555) ^ {16{inverse}};
  endfunction

  // Each word is read on one edge and checked just before the next, so a read slower than the
  // cycle fails.
  task automatic pass(input logic inverse);
    for (int row = 0; row < 16; row++) begin
      @(negedge CLK);
      WE = 1'b1;
      ADDR = row;
      DIN = pattern(row, inverse);
    end
    @(negedge CLK);
    WE = 1'b0;
    for (int row = 0; row < 16; row++) begin
      @(negedge CLK);
      RE = 1'b1;
      ADDR = row;
      @(posedge CLK);
      #(period_ns - 0.01);
      bits_correct += 16 - $countones(DOUT ^ pattern(row, inverse));
      if (dut.access_ns > slowest_ns) slowest_ns = dut.access_ns;
    end
    @(negedge CLK);
    RE = 1'b0;
  endtask

  initial begin
    bits_correct = 0;
    slowest_ns = 0.0;

    // RESET
    repeat (3) @(negedge CLK);
    @(posedge CLK);
    RST_N = 1'b1;
    ready_cycles = 0;
    while (READY !== 1'b1 && ready_cycles < WAIT_LIMIT) begin
      @(posedge CLK);
      ready_cycles++;
    end

    // PATTERNS
    if (READY === 1'b1) begin
      pass(1'b0);
      pass(1'b1);
    end

    $display("ready_cycles = %0d", ready_cycles);
    $display("code = %0d", dut.code);
    $display("bits_correct = %0d", bits_correct);
    $display("access_ns = %.4f", slowest_ns);
    $display("pass = %0d", READY === 1'b1 && ready_cycles <= READY_LIMIT && bits_correct == 512);
    $finish;
  end

endmodule
