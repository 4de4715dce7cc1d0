`timescale 1ns/1ps
`celldefine
module spire_tap ();
endmodule
`endcelldefine
