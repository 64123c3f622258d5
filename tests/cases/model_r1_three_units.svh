`define SABINAMP_PARAMS #(.aol_a1(1e9), .aol_a2(1e9), .aol_a3(1e9), \
  .fbp_outp(22.0 / 41.0), .fbp_outn(19.0 / 41.0), .fbn_outp(19.0 / 41.0), .fbn_outn(22.0 / 41.0))
