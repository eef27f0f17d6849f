// padrow_in
`timescale 1ns/10ps
`celldefine
module padrow_in (PAD1, Y1, PAD2, Y2, VDD, VDD_ESD, VSS);
	input PAD1;
	output Y1;
	input PAD2;
	output Y2;
	inout VDD;
	inout VDD_ESD;
	inout VSS;

	// Function
	assign Y1 = PAD1;
	assign Y2 = PAD2;
endmodule
`endcelldefine
