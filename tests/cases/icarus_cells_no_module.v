// icarus_cells_no_module.v    primitives only
primitive tiny_udp (q, a);
	output q;
	input a;

	table
		0 : 1;
		1 : 0;
	endtable
endprimitive
