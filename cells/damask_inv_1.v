// Inverter, drive 1
`timescale 1ns/10ps
`celldefine
module damask_inv_1 (Y, A);
  output Y;
  input A;

  not (Y, A);
endmodule
`endcelldefine
