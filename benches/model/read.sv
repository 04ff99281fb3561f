// Read sequence of the transistor read bench on the model: a 0, a 1 and a 0 at code 19.
`timescale 1ns/1ps

module read_model;

  localparam real PERIOD_NS = 20.0;

  logic        CLK = 1'b0, RST_N = 1'b0, SLEEP = 1'b0, WE = 1'b0, RE = 1'b0, CAL_BYPASS = 1'b1;
  logic [3:0]  ADDR = 4'd0;
  logic [15:0] DIN = 16'h0000;
  logic [4:0]  REF = 5'd19;
  logic [15:0] DOUT;
  logic        READY;

  arbor_hold dut (.*);

  always #(PERIOD_NS / 2) CLK = ~CLK;

  real edge_ns [1:3];
  real rise_ns, fall_ns;
  real access1_ns, access0_ns;
  int  cycle = 0;

  always @(posedge CLK) if (RE) begin
    cycle++;
    if (cycle <= 3) edge_ns[cycle] = $realtime;
  end

  always @(posedge DOUT[0]) if (cycle == 2) rise_ns = $realtime;
  always @(negedge DOUT[0]) if (cycle == 3) fall_ns = $realtime;

  initial begin
    rise_ns = -1.0;
    fall_ns = -1.0;

    // RESET AND BYPASS
    repeat (2) @(negedge CLK);
    RST_N = 1'b1;
    wait (READY === 1'b1);

    // DATA
    // Every word holds ones but word 7, as in the transistor bench.
    for (int row = 0; row < 16; row++) begin
      @(negedge CLK);
      WE = 1'b1;
      ADDR = row;
      DIN = row == 7 ? 16'h0000 : 16'hffff;
    end
    @(negedge CLK);
    WE = 1'b0;
    repeat (4) @(negedge CLK);

    // READS
    // Word 7 (0), word 3 (1), word 7 (0)
    RE = 1'b1;
    ADDR = 4'd7;
    @(negedge CLK);
    ADDR = 4'd3;
    @(negedge CLK);
    ADDR = 4'd7;
    @(negedge CLK);
    RE = 1'b0;
    repeat (2) @(negedge CLK);

    // ACCESS
    if (rise_ns < 0.0 || fall_ns < 0.0) $fatal(1, "DOUT[0] did not rise in the second read or fall in the third");
    if (DOUT !== 16'h0000) $fatal(1, "the last read of word 7 gave %h", DOUT);
    access1_ns = rise_ns - edge_ns[2];
    access0_ns = fall_ns - edge_ns[3];
    $display("access1_ns = %.4f", access1_ns);
    $display("access0_ns = %.4f", access0_ns);
    $finish;
  end

endmodule
