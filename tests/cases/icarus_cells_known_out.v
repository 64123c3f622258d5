// icarus_cells_known.v    cell models with a known Icarus copy
`timescale 1ns/10ps
`celldefine
module tiny_and2 (X, A, B);
	output X;
	input A, B;

	and (X, A, B);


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

	// Delayed inputs
	assign delayed_CLK = CLK;
	assign delayed_D = D;
	assign delayed_RESET_B = RESET_B;

endmodule
`endcelldefine

module tiny_held (Q, GATE);
	output Q;
	input GATE;
	wire delayed_GATE;

	assign delayed_GATE = GATE;
	buf (Q, delayed_GATE);

endmodule
