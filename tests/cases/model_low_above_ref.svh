`define SABINAMP_PARAMS #(.out_low_v(0.5))
