// icarus_cells_garbled.v    a specify block that never ends
module tiny_buf (X, A);
	output X;
	input A;

	buf (X, A);

	specify
		(A => X) = (0.0, 0.0);

endmodule
