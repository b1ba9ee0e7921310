// Row fill, 1 site
`timescale 1ns/10ps
`celldefine
module damask_fill_1 ();
endmodule
`endcelldefine
