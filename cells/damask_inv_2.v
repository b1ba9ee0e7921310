// Inverter, drive 2
`timescale 1ns/10ps
`celldefine
module damask_inv_2 (Y, A);
  output Y;
  input A;

  not (Y, A);
endmodule
`endcelldefine
