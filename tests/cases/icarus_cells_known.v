// icarus_cells_known.v    cell models with a known Icarus copy
`timescale 1ns/10ps
`celldefine
module tiny_and2 (X, A, B);
	output X;
	input A, B;

	and (X, A, B);

	specify
		(A => X) = (0.0, 0.0);
		ifnone
			(posedge B => (X : B)) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
module tiny_dff (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
	reg notifier;
	wire delayed_D, delayed_RESET_B, delayed_CLK;
	wire int_r;

	// the word specify in a comment stays
	not (int_r, delayed_RESET_B);
	tiny_flop (Q, notifier, delayed_CLK, delayed_D, int_r);

	specify
		(posedge CLK => (Q : D)) = (0.0, 0.0);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0, notifier,,, delayed_RESET_B, delayed_CLK);
	endspecify

endmodule
`endcelldefine

module tiny_held (Q, GATE);
	output Q;
	input GATE;
	wire delayed_GATE;

	assign delayed_GATE = GATE;
	buf (Q, delayed_GATE);

	specify
		$setuphold (posedge GATE, posedge Q, 0.0, 0.0, ,,, delayed_GATE, );
	endspecify
endmodule
