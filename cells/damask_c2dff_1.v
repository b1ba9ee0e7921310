// Master-slave C2MOS flip-flop on split clocks, drive 1
`timescale 1ns/10ps
`celldefine
module damask_c2dff_1 (Q, CKN, CKNB, CKP, CKPB, D);
  output Q;
  input CKN, CKNB, CKP, CKPB, D;
  reg state;
  wire clock;

  // Power-up state, as the sign-off starts both storage nodes at VDD
  initial state = 1'b0;

  // Captures when CKN and CKP rise together, on CLK rising; CKNB and CKPB are
  // their complements from the same driver
  assign clock = CKN & CKP;
  always @(posedge clock)
    state <= D;
  assign Q = state;
endmodule
`endcelldefine
