// icarus_cells_no_source.v    a delayed wire that no timing check names
module tiny_latch (Q, GATE, D);
	output Q;
	input GATE, D;
	reg notifier;
	wire delayed_D, delayed_GATE;

	tiny_latch_udp (Q, notifier, delayed_GATE, delayed_D);

	specify
		$setuphold (negedge GATE, posedge D, 0.0, 0.0, notifier,,, , delayed_D);
	endspecify

endmodule
