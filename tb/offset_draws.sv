// Calibration on the model over Gaussian draws of every amplifier's offset, one line a draw.
`timescale 1ns/1ps

module offset_draws;

  import arbor_hold_params::*;

  localparam real PERIOD_NS  = 20.0;
  localparam int  WAIT_LIMIT = 200;   // cycles before a draw without READY counts as refused
  localparam int  SCALE      = 1000000;

  logic        CLK = 1'b0, RST_N = 1'b0, SLEEP = 1'b0, WE = 1'b0, RE = 1'b0, CAL_BYPASS = 1'b0;
  logic [3:0]  ADDR = 4'd0;
  logic [15:0] DIN = 16'h0000;
  logic [4:0]  REF = 5'd0;
  logic [15:0] DOUT;
  logic        READY;

  arbor_hold dut (.*);

  always #(PERIOD_NS / 2.0) CLK = ~CLK;

  int  draws;
  int  seed;
  int  ready_cycles;
  int  trip_one, trip_zero;
  int  one_margin, zero_margin;
  real replica_offset;
  real draw_offset [0:16];

  // MARGINS
  // Code steps that VREF could move toward each side and still read right, the worst of every
  // amplifier at the code the search chose. A 1 reads right above its trip and a 0 at or below
  // it, so a side below 0 is a wrong read. The replica's offset stands in for each amplifier in
  // turn and is put back afterwards.
  task automatic margins(output int worst_one, output int worst_zero);
    worst_one = 32;
    worst_zero = 32;
    for (int column = 0; column <= 16; column++) begin
      dut.offset_v[16] = draw_offset[column];
      trip_one = dut.trip_code(1'b1);
      trip_zero = dut.trip_code(1'b0);
      if (dut.code - trip_one - 1 < worst_one) worst_one = dut.code - trip_one - 1;
      if (trip_zero - dut.code < worst_zero) worst_zero = trip_zero - dut.code;
    end
    dut.offset_v[16] = draw_offset[16];
  endtask

  initial begin
    if (!$value$plusargs("draws=%d", draws)) $fatal(1, "no +draws");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed");
    $display("offset_sigma_v = %.6g", offset_sigma_v);
    $display("tap_step_v = %.6g", (tap_top_v - tap_bottom_v) / 31.0);

    for (int draw = 0; draw < draws; draw++) begin

      // RESET WITH NEW OFFSETS
      @(negedge CLK);
      RST_N = 1'b0;
      for (int column = 0; column <= 16; column++) begin
        draw_offset[column] = offset_sigma_v * $dist_normal(seed, 0, SCALE) / SCALE;
        dut.offset_v[column] = draw_offset[column];
      end
      repeat (2) @(negedge CLK);
      @(posedge CLK);
      RST_N = 1'b1;

      // CALIBRATION
      ready_cycles = 0;
      while (READY !== 1'b1 && ready_cycles < WAIT_LIMIT) begin
        @(posedge CLK);
        ready_cycles++;
      end

      // The trips for the replica's own offset, whatever the outcome
      trip_one = dut.trip_code(1'b1);
      trip_zero = dut.trip_code(1'b0);
      if (READY === 1'b1) begin
        margins(one_margin, zero_margin);
        $display("draw %0d %.6f %0d %0d %0d %0d %0d %0d", draw, draw_offset[16], dut.code,
                 dut.trip_code(1'b1), dut.trip_code(1'b0), one_margin, zero_margin, ready_cycles);
      end else begin
        $display("refused %0d %.6f %0d %0d", draw, draw_offset[16], trip_one, trip_zero);
      end
    end
    $finish;
  end

endmodule
