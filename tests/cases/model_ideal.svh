`define SABINAMP_PARAMS #(.aol_a1(1e9), .aol_a2(1e9), .aol_a3(1e9))
