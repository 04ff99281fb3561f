// Real-number model of the arbor-hold macro, with every parameter from a block simulation.
`timescale 1ns/1ps

module arbor_hold
  import arbor_hold_params::*;
(
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        SLEEP,
  input  logic        WE,
  input  logic        RE,
  input  logic        CAL_BYPASS,
  input  logic [3:0]  ADDR,
  input  logic [15:0] DIN,
  input  logic [4:0]  REF,
  output logic [15:0] DOUT,
  output logic        READY
);

  localparam int ROWS    = 16;
  localparam int COLUMNS = 17;          // 16 data columns, then the replica
  localparam int REPLICA = 16;
  localparam real SMALLEST_INPUT_V = 1e-4;  // keeps a tie from an endless decision

  // HOOKS
  real        vref;
  logic [4:0] code;
  logic       replica_din;
  logic       replica_sense;
  logic       replica_q;
  real        offset_v [0:COLUMNS-1] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
  real        replica_current_scale = 1.0;
  real        access_ns = 0.0;
  real        standby_ua = 0.0;

  // CALIBRATION LOGIC
  logic cal_we, cal_re, cal_row, cal_data;

  calibration u_calibration (
    .clk        (CLK),
    .rst_n      (RST_N),
    .sleep      (SLEEP),
    .cal_bypass (CAL_BYPASS),
    .ref_code   (REF),
    .replica_q  (replica_q),
    .code       (code),
    .ready      (READY),
    .cal_we     (cal_we),
    .cal_re     (cal_re),
    .cal_row    (cal_row),
    .cal_data   (cal_data)
  );

  assign replica_q   = replica_sense;
  assign replica_din = cal_data;

  // STORED NODES
  // Each cell keeps the level it was written to and the time of the write. Its node then moves
  // to the hold level of its value with the hold deck's time constant.
  real written_v  [0:ROWS*COLUMNS-1];
  real written_ns [0:ROWS*COLUMNS-1];

  function automatic real held_level(input real level, input real since_ns);
    real elapsed_us;
    elapsed_us = ($realtime - since_ns) * 1e-3;
    if (level > 0.5 * vdd_v)
      held_level = hold1_v + (level - hold1_v) * $exp(-elapsed_us / hold1_tau_us);
    else
      held_level = hold0_v + (level - hold0_v) * $exp(-elapsed_us / hold0_tau_us);
  endfunction

  function automatic logic stored_bit(input int row, input int column);
    stored_bit = held_level(written_v[row*COLUMNS + column], written_ns[row*COLUMNS + column]) > 0.5 * vdd_v;
  endfunction

  task automatic write_cell(input int row, input int column, input logic value);
    written_v[row*COLUMNS + column]  = value ? write1_v : write0_v;
    written_ns[row*COLUMNS + column] = $realtime;
  endtask

  // REFERENCE
  // The ladder's taps are evenly spaced between the end taps from the ladder deck. After a code
  // step VREF settles as one pole with the selector's time constant. In standby the ladder is
  // off and VREF rests at the supply.
  real vref_from;
  real vref_to;
  real vref_since_ns;

  function automatic real tap_v(input int tap);
    tap_v = tap_bottom_v + (tap_top_v - tap_bottom_v) * tap / 31.0;
  endfunction

  function automatic real vref_at(input real at_ns);
    vref_at = vref_to + (vref_from - vref_to) * $exp(-(at_ns - vref_since_ns) / selector_tau_ns);
  endfunction

  always @(code or SLEEP) begin
    vref_from     = vref_at($realtime);
    vref_to       = (SLEEP || $isunknown(code)) ? vdd_v : tap_v(code);
    vref_since_ns = $realtime;
    vref          = vref_from;
  end

  always #0.25 vref = vref_at($realtime);

  // CONTROL
  // Times after the clock edge from the control deck. RBL starts to fall at the later of
  // precharge off and RWL falling, and the amplifiers are strobed as SAE reaches the far one.
  localparam real DISCHARGE_NS = rwl_fall_ns > precharge_off_ns ? rwl_fall_ns : precharge_off_ns;
  localparam real STROBE_NS    = sae_rise_ns;

  // READ BITLINE
  // RBL of a 1 falls at the cell's read current into the bitline's capacitance. A 0 leaves it
  // at the supply.
  function automatic real bitline_v(input logic stored, input real current_scale, input real after_edge_ns);
    if (!stored || after_edge_ns <= DISCHARGE_NS) return vdd_v;
    bitline_v = vdd_v - read_current_a * current_scale * (after_edge_ns - DISCHARGE_NS) * 1e-9 / bitline_cap_f;
    if (bitline_v < 0.0) bitline_v = 0.0;
  endfunction

  function automatic real bitline_at_strobe(input logic stored, input real current_scale);
    bitline_at_strobe = bitline_v(stored, current_scale, STROBE_NS);
  endfunction

  // AMPLIFIER
  // The amplifier samples RBL through a pfet switch whose body sits at the supply, and the sample
  // stops following a bitline that falls far. sample_floor_v is the level that a read of a 1 in
  // the drawn column leaves at the strobe, against VREF. Q is 1 when the sample plus the
  // amplifier's offset lies below VREF. The decision time grows with the log of the shrinking
  // input, as in a regenerating latch.
  function automatic real sampled_v(input real bitline);
    sampled_v = bitline > sample_floor_v ? bitline : sample_floor_v;
  endfunction

  function automatic logic decision(input real bitline, input real reference, input real offset);
    decision = sampled_v(bitline) + offset < reference;
  endfunction

  function automatic real decision_ns(input real bitline, input real reference, input real offset);
    real input_v;
    input_v = sampled_v(bitline) + offset - reference;
    if (input_v < 0.0) input_v = -input_v;
    if (input_v < SMALLEST_INPUT_V) input_v = SMALLEST_INPUT_V;
    decision_ns = sense_delay_ns + sense_tau_ns * $ln(sense_delay_dv_v / input_v);
    if (decision_ns < 0.0) decision_ns = 0.0;
  endfunction

  function automatic int trip_code(input logic stored);
    real bitline;
    bitline = bitline_at_strobe(stored, replica_current_scale);
    for (int trial = 31; trial >= 0; trial--) begin
      if (!decision(bitline, tap_v(trial), offset_v[REPLICA])) return trial;
    end
    return 0;
  endfunction

  // OUTPUT BUFFER
  function automatic real output_ns(input logic value);
    output_ns = value ? output_rise_ns : output_fall_ns;
  endfunction

  // ACCESS
  // The control takes the pins only while READY is high, and the logic's own lines before.
  // Calibration writes reach every data column of the row as well as the replica.
  logic        access_we, access_re;
  logic [3:0]  access_row;
  logic [15:0] access_data;
  logic        access_replica;
  real         strobe_ns;
  real         reference;
  real         bitline;
  real         column_ns;
  real         slowest_ns;
  logic        sensed;

  always @(posedge CLK) begin
    if (RST_N && !SLEEP) begin
      if (READY) begin
        access_we      = WE;
        access_re      = RE && !WE;
        access_row     = ADDR;
        access_data    = DIN;
        access_replica = replica_din;
      end else begin
        access_we      = cal_we;
        access_re      = cal_re && !cal_we;
        access_row     = {3'b000, cal_row};
        access_data    = {16{cal_data}};
        access_replica = replica_din;
      end

      if (access_we === 1'b1) begin
        for (int column = 0; column < REPLICA; column++)
          write_cell(access_row, column, access_data[column]);
        write_cell(access_row, REPLICA, access_replica);
      end

      if (access_re === 1'b1) begin
        strobe_ns  = $realtime + STROBE_NS;
        reference  = vref_at(strobe_ns);
        slowest_ns = 0.0;
        for (int column = 0; column < COLUMNS; column++) begin
          bitline = bitline_at_strobe(stored_bit(access_row, column),
                                      column == REPLICA ? replica_current_scale : 1.0);
          sensed = decision(bitline, reference, offset_v[column]);
          column_ns = STROBE_NS + decision_ns(bitline, reference, offset_v[column]);
          if (column == REPLICA) begin
            replica_sense <= #(column_ns) sensed;
          end else begin
            column_ns = column_ns + output_ns(sensed);
            DOUT[column] <= #(column_ns) sensed;
            if (column_ns > slowest_ns) slowest_ns = column_ns;
          end
        end
        access_ns <= #(slowest_ns) slowest_ns;
      end
    end
  end

  // RESET CLEAR
  // RST_N low clears every cell to 0, as the array clear does in the macro.
  always @(negedge RST_N) begin
    for (int index = 0; index < ROWS*COLUMNS; index++) begin
      written_v[index]  = write0_v;
      written_ns[index] = $realtime;
    end
  end

  // STANDBY
  // Supply current in standby between the all-zeros and all-ones figures, by the share of 1s.
  int ones;
  always @(SLEEP or posedge CLK) begin
    #0;
    ones = 0;
    for (int index = 0; index < ROWS*COLUMNS; index++)
      if (stored_bit(index / COLUMNS, index % COLUMNS)) ones++;
    standby_ua = SLEEP ? standby_zeros_ua + (standby_ones_ua - standby_zeros_ua) * ones / (ROWS*COLUMNS) : 0.0;
  end

  // START
  initial begin
    for (int index = 0; index < ROWS*COLUMNS; index++) begin
      written_v[index]  = write0_v;
      written_ns[index] = 0.0;
    end
    replica_sense = 1'b0;
    DOUT          = 16'h0000;
    vref_from     = vdd_v;
    vref_to       = vdd_v;
    vref_since_ns = 0.0;
    vref          = vdd_v;
  end

endmodule
