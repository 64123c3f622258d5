// chopclk_open_input.v    gate netlist with an input pin left open
module tiny (q, qn, clk, run);
  input clk;
  input run;
  output q;
  output qn;
  wire gated;

  sg13g2_and2_1 gate (.B(clk), .X(gated));
  sg13g2_dfrbp_1 flop (.RESET_B(run), .D(qn), .Q_N(qn), .CLK(gated), .Q(q));
endmodule
