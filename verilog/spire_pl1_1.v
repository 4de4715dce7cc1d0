// written by char/verilog.tcl from build/lib/spire_typ_1p20V_25C.lib
// specify values are in ns, read from the Liberty tables at:
//   cell_rise and cell_fall at index_1 0.0186 (first slew) and index_2 0.0234 (load nearest 5 fF)
//   setup_rising and hold_rising at index_1 0.0186 and index_2 0.0186 (first of each axis), larger of rise_constraint and fall_constraint
//   min_pulse_width at index_1 0.0186 (first), rise_constraint for the high pulse and fall_constraint for the low
`timescale 1ns/1ps
`celldefine
module spire_pl1_1 (Q, CLK, D);

	output Q;
	input CLK, D;

	// no initial value: the register powers up unknown
	reg state;
	reg notifier;

	always @(posedge CLK)
		state <= D;

	// the #0 lets a check that fails at the clock edge act after that edge's capture
	always @(notifier)
		#0 state <= 1'bx;

	buf (Q, state);

	specify
		(posedge CLK => (Q +: D)) = (0.268, 0.557);
		$setuphold(posedge CLK, D, 0.037, 0.284, notifier);
		$width(posedge CLK, 0.207, 0, notifier);
		$width(negedge CLK, 0.314, 0, notifier);
	endspecify

endmodule
`endcelldefine
