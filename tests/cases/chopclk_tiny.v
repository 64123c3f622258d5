// chopclk_tiny.v    gate netlist with a known subcircuit
module tiny (q, qn, clk, run);
  input clk;
  input run;
  output q;
  output qn;
  wire gated;

  (* src = "tiny.sv:3" *)
  sg13g2_and2_1 gate (.B(clk),
    .X(gated),
    .A(run));
  sg13g2_dfrbp_1 \flop$q  (.RESET_B(run), .D(qn), .Q_N(qn), .CLK(gated), .Q(q));
  sg13g2_inv_1 load (.A(gated));
  sg13g2_fill_1 FILLER_0_0 ();
endmodule
