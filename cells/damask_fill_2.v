// Row fill, 2 sites
`timescale 1ns/10ps
`celldefine
module damask_fill_2 ();
endmodule
`endcelldefine
