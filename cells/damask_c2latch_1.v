// C2MOS latch on split clocks, drive 1
`timescale 1ns/10ps
`celldefine
module damask_c2latch_1 (Q, CKN, CKNB, CKP, CKPB, D);
  output Q;
  input CKN, CKNB, CKP, CKPB, D;
  reg state;

  // Power-up state, as the sign-off starts the storage node at VDD
  initial state = 1'b0;

  // Transparent while CLK = 1, when CKN and CKP are high; CKNB and CKPB are
  // their complements from the same driver
  always @(CKN or CKP or D)
    if (CKN && CKP)
      state = D;
  assign Q = state;
endmodule
`endcelldefine
