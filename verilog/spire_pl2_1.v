// written by char/verilog.tcl from build/lib/spire_typ_1p20V_25C.lib
// specify values are in ns, read from the Liberty tables at:
//   cell_rise and cell_fall at index_1 0.0186 (first slew) and index_2 0.0234 (load nearest 5 fF)
//   setup_rising and hold_rising at index_1 0.0186 and index_2 0.0186 (first of each axis), larger of rise_constraint and fall_constraint
//   min_pulse_width at index_1 0.0186 (first), rise_constraint for the high pulse and fall_constraint for the low
`timescale 1ns/1ps
`celldefine
module spire_pl2_1 (Q0, Q1, CLK, D0, D1);

	output Q0, Q1;
	input CLK, D0, D1;

	// no initial value: the register powers up unknown
	reg state0, state1;
	reg notifier, notifier0, notifier1;

	always @(posedge CLK)
		state0 <= D0;

	always @(posedge CLK)
		state1 <= D1;

	// the #0 lets a check that fails at the clock edge act after that edge's capture
	always @(notifier or notifier0)
		#0 state0 <= 1'bx;

	always @(notifier or notifier1)
		#0 state1 <= 1'bx;

	buf (Q0, state0);
	buf (Q1, state1);

	specify
		(posedge CLK => (Q0 +: D0)) = (0.248, 0.529);
		(posedge CLK => (Q1 +: D1)) = (0.246, 0.526);
		$setuphold(posedge CLK, D0, 0.044, 0.284, notifier0);
		$setuphold(posedge CLK, D1, 0.044, 0.284, notifier1);
		$width(posedge CLK, 0.195, 0, notifier);
		$width(negedge CLK, 0.344, 0, notifier);
	endspecify

endmodule
`endcelldefine
