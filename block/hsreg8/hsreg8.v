// Half-swing register block hsreg8, central cells so far
//
// The half-swing driver makes the four clock lines from CLK and its mid rail
// HVDD, which two capacitor slices hold. Each of the four bits gates its data
// with EN in a NAND2 and restores it with an inverter. The two C2MOS latches
// of each bit, after its inverter and on the clock lines, join when the latch
// exists.
module hsreg8 (CLK, D, EN, Q);
  input CLK;
  input D;
  input EN;
  output Q;

  wire ckn, cknb, ckp, ckpb, hvdd;

  // clock driver and its capacitor slices
  damask_hsdrv_1 driver (.CLK(CLK), .CKN(ckn), .CKNB(cknb), .CKP(ckp), .CKPB(ckpb), .HVDD(hvdd));
  damask_hscap_1 slice_0 (.HVDD(hvdd));
  damask_hscap_1 slice_1 (.HVDD(hvdd));

  wire gated_0, gated_1, gated_2, gated_3;
  wire data_1, data_2, data_3;

  // bit 0
  damask_nand2_1 gate_0 (.A(D), .B(EN), .Y(gated_0));
  damask_inv_1 restore_0 (.A(gated_0), .Y(data_1));

  // bit 1
  damask_nand2_1 gate_1 (.A(data_1), .B(EN), .Y(gated_1));
  damask_inv_1 restore_1 (.A(gated_1), .Y(data_2));

  // bit 2
  damask_nand2_1 gate_2 (.A(data_2), .B(EN), .Y(gated_2));
  damask_inv_1 restore_2 (.A(gated_2), .Y(data_3));

  // bit 3
  damask_nand2_1 gate_3 (.A(data_3), .B(EN), .Y(gated_3));
  damask_inv_1 restore_3 (.A(gated_3), .Y(Q));
endmodule
