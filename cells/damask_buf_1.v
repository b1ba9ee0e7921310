// Buffer, drive 1
`timescale 1ns/10ps
`celldefine
module damask_buf_1 (X, A);
  output X;
  input A;

  buf (X, A);
endmodule
`endcelldefine
