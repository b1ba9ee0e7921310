// Tie-high
`timescale 1ns/10ps
`celldefine
module damask_tiehi (HI);
  output HI;

  assign HI = 1'b1;
endmodule
`endcelldefine
