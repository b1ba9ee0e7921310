// Half-swing register block hsreg8
//
// The half-swing driver makes the four clock lines from CLK and its mid rail
// HVDD, which four capacitor slices hold. Each of the four bits gates its data
// with EN in a NAND2, restores it with an inverter and stores it in two C2MOS
// latches. The master is open while CLK = 0, so it takes the clock lines
// crossed; the slave is open while CLK = 1, so the register shifts on the
// rising edge of CLK.
module hsreg8 (CLK, D, EN, Q);
  input CLK;
  input D;
  input EN;
  output Q;

  wire ckn, cknb, ckp, ckpb, hvdd;
  wire data_1, data_2, data_3;

  // clock driver and its capacitor slices
  damask_hsdrv_1 driver (.CLK(CLK), .CKN(ckn), .CKNB(cknb), .CKP(ckp), .CKPB(ckpb), .HVDD(hvdd));
  damask_hscap_1 slice_0 (.HVDD(hvdd));
  damask_hscap_1 slice_1 (.HVDD(hvdd));
  damask_hscap_1 slice_2 (.HVDD(hvdd));
  damask_hscap_1 slice_3 (.HVDD(hvdd));

  // bit 0
  wire gated_0, restored_0, held_0;
  damask_nand2_1 gate_0 (.A(D), .B(EN), .Y(gated_0));
  damask_inv_1 restore_0 (.A(gated_0), .Y(restored_0));
  damask_c2latch_1 master_0 (.D(restored_0), .CKN(cknb), .CKNB(ckn), .CKP(ckpb), .CKPB(ckp), .Q(held_0));
  damask_c2latch_1 slave_0 (.D(held_0), .CKN(ckn), .CKNB(cknb), .CKP(ckp), .CKPB(ckpb), .Q(data_1));

  // bit 1
  wire gated_1, restored_1, held_1;
  damask_nand2_1 gate_1 (.A(data_1), .B(EN), .Y(gated_1));
  damask_inv_1 restore_1 (.A(gated_1), .Y(restored_1));
  damask_c2latch_1 master_1 (.D(restored_1), .CKN(cknb), .CKNB(ckn), .CKP(ckpb), .CKPB(ckp), .Q(held_1));
  damask_c2latch_1 slave_1 (.D(held_1), .CKN(ckn), .CKNB(cknb), .CKP(ckp), .CKPB(ckpb), .Q(data_2));

  // bit 2
  wire gated_2, restored_2, held_2;
  damask_nand2_1 gate_2 (.A(data_2), .B(EN), .Y(gated_2));
  damask_inv_1 restore_2 (.A(gated_2), .Y(restored_2));
  damask_c2latch_1 master_2 (.D(restored_2), .CKN(cknb), .CKNB(ckn), .CKP(ckpb), .CKPB(ckp), .Q(held_2));
  damask_c2latch_1 slave_2 (.D(held_2), .CKN(ckn), .CKNB(cknb), .CKP(ckp), .CKPB(ckpb), .Q(data_3));

  // bit 3
  wire gated_3, restored_3, held_3;
  damask_nand2_1 gate_3 (.A(data_3), .B(EN), .Y(gated_3));
  damask_inv_1 restore_3 (.A(gated_3), .Y(restored_3));
  damask_c2latch_1 master_3 (.D(restored_3), .CKN(cknb), .CKNB(ckn), .CKP(ckpb), .CKPB(ckp), .Q(held_3));
  damask_c2latch_1 slave_3 (.D(held_3), .CKN(ckn), .CKNB(cknb), .CKP(ckp), .CKPB(ckpb), .Q(Q));
endmodule
