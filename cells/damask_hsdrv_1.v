// Half-swing clock driver, drive 1
`timescale 1ns/10ps
`celldefine
module damask_hsdrv_1 (CKN, CKNB, CKP, CKPB, CLK, HVDD);
  output CKN, CKNB, CKP, CKPB;
  input CLK;
  inout HVDD;

  buf (CKN, CLK);
  not (CKNB, CLK);
  buf (CKP, CLK);
  not (CKPB, CLK);
endmodule
`endcelldefine
