// Two-input NAND, drive 1
`timescale 1ns/10ps
`celldefine
module damask_nand2_1 (Y, A, B);
  output Y;
  input A, B;

  nand (Y, A, B);
endmodule
`endcelldefine
