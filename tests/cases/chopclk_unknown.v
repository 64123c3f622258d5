// chopclk_unknown.v    gate netlist with a cell the kit lacks
module tiny (q, qn, clk, run);
  input clk;
  input run;
  output q;
  output qn;
  wire gated;

  sg13g2_and2_7 gate (.B(clk), .X(gated), .A(run));
  sg13g2_dfrbp_1 flop (.RESET_B(run), .D(qn), .Q_N(qn), .CLK(gated), .Q(q));
endmodule
