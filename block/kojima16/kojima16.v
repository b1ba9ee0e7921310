// Test block kojima16
//
// Two 16-stage shift registers of damask_c2dff_1 take the same data. The
// half-swing register runs on the driver's four lines, which 18 capacitor
// slices hold at the mid rail HVDD, and a latch on the same lines holds its
// last bit. The full-swing register runs on two rail-to-rail lines from a
// buffer of library inverters: CKN and CKP both take ck, CKNB and CKPB both
// take its complement ckb. The data passes a NAND2 and a NOR2 whose other
// inputs are tied, and a buffer into each register.
module kojima16 (CLK, D, QH, QF);
  input CLK;
  input D;
  output QH;
  output QF;

  wire ckn, cknb, ckp, ckpb, hvdd;
  wire clock_n, clock_p, ck, ckb;
  wire high, low, gated, data;
  wire half_0, half_1, half_2, half_3, half_4, half_5, half_6, half_7, half_8, half_9, half_10, half_11, half_12, half_13, half_14, half_15, half_16;
  wire full_0, full_1, full_2, full_3, full_4, full_5, full_6, full_7, full_8, full_9, full_10, full_11, full_12, full_13, full_14, full_15;

  // half-swing driver and its capacitor slices
  damask_hsdrv_1 driver (.CLK(CLK), .CKN(ckn), .CKNB(cknb), .CKP(ckp), .CKPB(ckpb), .HVDD(hvdd));
  damask_hscap_1 slice_0 (.HVDD(hvdd));
  damask_hscap_1 slice_1 (.HVDD(hvdd));
  damask_hscap_1 slice_2 (.HVDD(hvdd));
  damask_hscap_1 slice_3 (.HVDD(hvdd));
  damask_hscap_1 slice_4 (.HVDD(hvdd));
  damask_hscap_1 slice_5 (.HVDD(hvdd));
  damask_hscap_1 slice_6 (.HVDD(hvdd));
  damask_hscap_1 slice_7 (.HVDD(hvdd));
  damask_hscap_1 slice_8 (.HVDD(hvdd));
  damask_hscap_1 slice_9 (.HVDD(hvdd));
  damask_hscap_1 slice_10 (.HVDD(hvdd));
  damask_hscap_1 slice_11 (.HVDD(hvdd));
  damask_hscap_1 slice_12 (.HVDD(hvdd));
  damask_hscap_1 slice_13 (.HVDD(hvdd));
  damask_hscap_1 slice_14 (.HVDD(hvdd));
  damask_hscap_1 slice_15 (.HVDD(hvdd));
  damask_hscap_1 slice_16 (.HVDD(hvdd));
  damask_hscap_1 slice_17 (.HVDD(hvdd));

  // full-swing buffer: ck two inverters after CLK, ckb three
  damask_inv_1 clock_in (.A(CLK), .Y(clock_n));
  damask_inv_4 clock_true (.A(clock_n), .Y(ck));
  damask_inv_2 clock_middle (.A(clock_n), .Y(clock_p));
  damask_inv_4 clock_false (.A(clock_p), .Y(ckb));

  // data path
  damask_tiehi tie_high (.HI(high));
  damask_tielo tie_low (.LO(low));
  damask_nand2_1 gate (.A(D), .B(high), .Y(gated));
  damask_nor2_1 restore (.A(gated), .B(low), .Y(data));
  damask_buf_1 split_half (.A(data), .X(half_0));
  damask_buf_1 split_full (.A(data), .X(full_0));

  // half-swing register and its latch
  damask_c2dff_1 half_flop_0 (.D(half_0), .CKN(ckn), .CKNB(cknb), .CKP(ckp), .CKPB(ckpb), .Q(half_1));
  damask_c2dff_1 half_flop_1 (.D(half_1), .CKN(ckn), .CKNB(cknb), .CKP(ckp), .CKPB(ckpb), .Q(half_2));
  damask_c2dff_1 half_flop_2 (.D(half_2), .CKN(ckn), .CKNB(cknb), .CKP(ckp), .CKPB(ckpb), .Q(half_3));
  damask_c2dff_1 half_flop_3 (.D(half_3), .CKN(ckn), .CKNB(cknb), .CKP(ckp), .CKPB(ckpb), .Q(half_4));
  damask_c2dff_1 half_flop_4 (.D(half_4), .CKN(ckn), .CKNB(cknb), .CKP(ckp), .CKPB(ckpb), .Q(half_5));
  damask_c2dff_1 half_flop_5 (.D(half_5), .CKN(ckn), .CKNB(cknb), .CKP(ckp), .CKPB(ckpb), .Q(half_6));
  damask_c2dff_1 half_flop_6 (.D(half_6), .CKN(ckn), .CKNB(cknb), .CKP(ckp), .CKPB(ckpb), .Q(half_7));
  damask_c2dff_1 half_flop_7 (.D(half_7), .CKN(ckn), .CKNB(cknb), .CKP(ckp), .CKPB(ckpb), .Q(half_8));
  damask_c2dff_1 half_flop_8 (.D(half_8), .CKN(ckn), .CKNB(cknb), .CKP(ckp), .CKPB(ckpb), .Q(half_9));
  damask_c2dff_1 half_flop_9 (.D(half_9), .CKN(ckn), .CKNB(cknb), .CKP(ckp), .CKPB(ckpb), .Q(half_10));
  damask_c2dff_1 half_flop_10 (.D(half_10), .CKN(ckn), .CKNB(cknb), .CKP(ckp), .CKPB(ckpb), .Q(half_11));
  damask_c2dff_1 half_flop_11 (.D(half_11), .CKN(ckn), .CKNB(cknb), .CKP(ckp), .CKPB(ckpb), .Q(half_12));
  damask_c2dff_1 half_flop_12 (.D(half_12), .CKN(ckn), .CKNB(cknb), .CKP(ckp), .CKPB(ckpb), .Q(half_13));
  damask_c2dff_1 half_flop_13 (.D(half_13), .CKN(ckn), .CKNB(cknb), .CKP(ckp), .CKPB(ckpb), .Q(half_14));
  damask_c2dff_1 half_flop_14 (.D(half_14), .CKN(ckn), .CKNB(cknb), .CKP(ckp), .CKPB(ckpb), .Q(half_15));
  damask_c2dff_1 half_flop_15 (.D(half_15), .CKN(ckn), .CKNB(cknb), .CKP(ckp), .CKPB(ckpb), .Q(half_16));
  damask_c2latch_1 latch (.D(half_16), .CKN(ckn), .CKNB(cknb), .CKP(ckp), .CKPB(ckpb), .Q(QH));

  // full-swing register
  damask_c2dff_1 full_flop_0 (.D(full_0), .CKN(ck), .CKNB(ckb), .CKP(ck), .CKPB(ckb), .Q(full_1));
  damask_c2dff_1 full_flop_1 (.D(full_1), .CKN(ck), .CKNB(ckb), .CKP(ck), .CKPB(ckb), .Q(full_2));
  damask_c2dff_1 full_flop_2 (.D(full_2), .CKN(ck), .CKNB(ckb), .CKP(ck), .CKPB(ckb), .Q(full_3));
  damask_c2dff_1 full_flop_3 (.D(full_3), .CKN(ck), .CKNB(ckb), .CKP(ck), .CKPB(ckb), .Q(full_4));
  damask_c2dff_1 full_flop_4 (.D(full_4), .CKN(ck), .CKNB(ckb), .CKP(ck), .CKPB(ckb), .Q(full_5));
  damask_c2dff_1 full_flop_5 (.D(full_5), .CKN(ck), .CKNB(ckb), .CKP(ck), .CKPB(ckb), .Q(full_6));
  damask_c2dff_1 full_flop_6 (.D(full_6), .CKN(ck), .CKNB(ckb), .CKP(ck), .CKPB(ckb), .Q(full_7));
  damask_c2dff_1 full_flop_7 (.D(full_7), .CKN(ck), .CKNB(ckb), .CKP(ck), .CKPB(ckb), .Q(full_8));
  damask_c2dff_1 full_flop_8 (.D(full_8), .CKN(ck), .CKNB(ckb), .CKP(ck), .CKPB(ckb), .Q(full_9));
  damask_c2dff_1 full_flop_9 (.D(full_9), .CKN(ck), .CKNB(ckb), .CKP(ck), .CKPB(ckb), .Q(full_10));
  damask_c2dff_1 full_flop_10 (.D(full_10), .CKN(ck), .CKNB(ckb), .CKP(ck), .CKPB(ckb), .Q(full_11));
  damask_c2dff_1 full_flop_11 (.D(full_11), .CKN(ck), .CKNB(ckb), .CKP(ck), .CKPB(ckb), .Q(full_12));
  damask_c2dff_1 full_flop_12 (.D(full_12), .CKN(ck), .CKNB(ckb), .CKP(ck), .CKPB(ckb), .Q(full_13));
  damask_c2dff_1 full_flop_13 (.D(full_13), .CKN(ck), .CKNB(ckb), .CKP(ck), .CKPB(ckb), .Q(full_14));
  damask_c2dff_1 full_flop_14 (.D(full_14), .CKN(ck), .CKNB(ckb), .CKP(ck), .CKPB(ckb), .Q(full_15));
  damask_c2dff_1 full_flop_15 (.D(full_15), .CKN(ck), .CKNB(ckb), .CKP(ck), .CKPB(ckb), .Q(QF));
endmodule
