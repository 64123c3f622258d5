`define SABINAMP_PARAMS #(.aol_a1(2400.0), .aol_a2(2400.0), .aol_a3(
