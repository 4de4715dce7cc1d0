// behaviour of the full-swing reference register; it has no Liberty, so no specify block
`timescale 1ns/1ps
`celldefine
module spire_ref_pl1_1 (Q, CLK, D);

	output Q;
	input CLK, D;

	// no initial value: the register powers up unknown
	reg state;

	always @(posedge CLK)
		state <= D;

	buf (Q, state);

endmodule
`endcelldefine
