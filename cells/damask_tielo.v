// Tie-low
`timescale 1ns/10ps
`celldefine
module damask_tielo (LO);
  output LO;

  assign LO = 1'b0;
endmodule
`endcelldefine
