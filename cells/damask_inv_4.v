// Inverter, drive 4
`timescale 1ns/10ps
`celldefine
module damask_inv_4 (Y, A);
  output Y;
  input A;

  not (Y, A);
endmodule
`endcelldefine
