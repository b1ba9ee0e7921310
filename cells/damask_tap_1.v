// Well and substrate tie
`timescale 1ns/10ps
`celldefine
module damask_tap_1 ();
endmodule
`endcelldefine
