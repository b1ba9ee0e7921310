// Row fill, 4 sites
`timescale 1ns/10ps
`celldefine
module damask_fill_4 ();
endmodule
`endcelldefine
