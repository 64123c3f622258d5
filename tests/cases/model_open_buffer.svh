`define SABINAMP_PARAMS #(.aol_a1(0.0))
