// Half-swing register block hsreg8, central cells so far
//
// Each of the four bits gates its data with EN in a NAND2 and restores it
// with an inverter. The clock driver with its capacitor slices, and the two
// C2MOS latches of each bit after its inverter, join when those cells exist.
module hsreg8 (D, EN, Q);
  input D;
  input EN;
  output Q;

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
