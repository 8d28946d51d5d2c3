// Inverter filtered by a series transmission gate that is always on
`timescale 1ns/1ps
`celldefine
module beset_tgf_inv_1 (A, Y);

	input A;
	output Y;

	not (Y, A);

endmodule
`endcelldefine
