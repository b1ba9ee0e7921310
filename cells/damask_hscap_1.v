// Mid-rail capacitor slice
`timescale 1ns/10ps
`celldefine
module damask_hscap_1 (HVDD);
  inout HVDD;
endmodule
`endcelldefine
