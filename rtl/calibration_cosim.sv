// Packs the calibration logic's ports into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module calibration_cosim (
  input  logic [9:0] pins_in,   // clk rst_n sleep cal_bypass ref_code[4:0] replica_q
  output logic [9:0] pins_out   // code[4:0] ready cal_we cal_re cal_row cal_data
);

  calibration logic_core (
    .clk       (pins_in[9]),
    .rst_n     (pins_in[8]),
    .sleep     (pins_in[7]),
    .cal_bypass(pins_in[6]),
    .ref_code  (pins_in[5:1]),
    .replica_q (pins_in[0]),
    .code      (pins_out[9:5]),
    .ready     (pins_out[4]),
    .cal_we    (pins_out[3]),
    .cal_re    (pins_out[2]),
    .cal_row   (pins_out[1]),
    .cal_data  (pins_out[0])
  );

endmodule
