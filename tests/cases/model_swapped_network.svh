`define SABINAMP_PARAMS #(.aol_a1(1e9), .aol_a2(1e9), .aol_a3(1e9), \
  .fbp_outp(0.4750), .fbp_outn(0.5250), .fbn_outp(0.5250), .fbn_outn(0.4750))
