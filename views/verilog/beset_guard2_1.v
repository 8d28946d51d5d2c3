// Guard gate: Y follows !A while A and B agree, and floats while they differ
`timescale 1ns/1ps
`celldefine
module beset_guard2_1 (A, B, Y);

	input A, B;
	output Y;

	wire agree;

	xnor (agree, A, B);
	notif1 (Y, A, agree);

endmodule
`endcelldefine
