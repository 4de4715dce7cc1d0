// written by char/verilog.tcl from build/lib/spire_typ_1p20V_25C.lib
`timescale 1ns/1ps
`celldefine
module spire_tap ();
endmodule
`endcelldefine
