// Two-input NOR, drive 1
`timescale 1ns/10ps
`celldefine
module damask_nor2_1 (Y, A, B);
  output Y;
  input A, B;

  nor (Y, A, B);
endmodule
`endcelldefine
