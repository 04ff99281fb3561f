package arbor_hold_params;
  localparam real vdd_v = 1.8;
endpackage
