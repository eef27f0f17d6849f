// iosafe_in
`timescale 1ns/10ps
`celldefine
module iosafe_in (PAD, Y, VDD, VDD_ESD, VSS);
	input PAD;
	output Y;
	inout VDD;
	inout VDD_ESD;
	inout VSS;

	// Function
	assign Y = PAD;
endmodule
`endcelldefine
