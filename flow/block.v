// drt__tap_1 and drt__fill_1 are inserted by flow/block.tcl
module drt_block (a0, a1, b0, b1, y0, y1, empty, valid, fired, one, zero);
  input [3:0] a0, a1, b0, b1;
  output [3:0] y0, y1, empty;
  output valid, fired, one, zero;
  wire none;
  wire [3:0] c00, c01, c10, c11;

  // slice 0: C00, C01 and C10 drive y1 through OR3B, C11 drives y0 through OR3DUMMY
  drt__c2_1 s0_c00 (.A(a0[0]), .B(b0[0]), .Y(c00[0]));
  drt__c2_1 s0_c01 (.A(a0[0]), .B(b1[0]), .Y(c01[0]));
  drt__c2_1 s0_c10 (.A(a1[0]), .B(b0[0]), .Y(c10[0]));
  drt__c2_1 s0_c11 (.A(a1[0]), .B(b1[0]), .Y(c11[0]));
  drt__or3b_1 s0_or (.A(c00[0]), .B(c01[0]), .C(c10[0]), .Y(y1[0]));
  drt__or3dummy_1 s0_dummy (.A(c11[0]), .Y(y0[0]));
  drt__nor2b_1 s0_empty (.A(y0[0]), .B(y1[0]), .Y(empty[0]));

  // slice 1
  drt__c2_1 s1_c00 (.A(a0[1]), .B(b0[1]), .Y(c00[1]));
  drt__c2_1 s1_c01 (.A(a0[1]), .B(b1[1]), .Y(c01[1]));
  drt__c2_1 s1_c10 (.A(a1[1]), .B(b0[1]), .Y(c10[1]));
  drt__c2_1 s1_c11 (.A(a1[1]), .B(b1[1]), .Y(c11[1]));
  drt__or3b_1 s1_or (.A(c00[1]), .B(c01[1]), .C(c10[1]), .Y(y1[1]));
  drt__or3dummy_1 s1_dummy (.A(c11[1]), .Y(y0[1]));
  drt__nor2b_1 s1_empty (.A(y0[1]), .B(y1[1]), .Y(empty[1]));

  // slice 2
  drt__c2_1 s2_c00 (.A(a0[2]), .B(b0[2]), .Y(c00[2]));
  drt__c2_1 s2_c01 (.A(a0[2]), .B(b1[2]), .Y(c01[2]));
  drt__c2_1 s2_c10 (.A(a1[2]), .B(b0[2]), .Y(c10[2]));
  drt__c2_1 s2_c11 (.A(a1[2]), .B(b1[2]), .Y(c11[2]));
  drt__or3b_1 s2_or (.A(c00[2]), .B(c01[2]), .C(c10[2]), .Y(y1[2]));
  drt__or3dummy_1 s2_dummy (.A(c11[2]), .Y(y0[2]));
  drt__nor2b_1 s2_empty (.A(y0[2]), .B(y1[2]), .Y(empty[2]));

  // slice 3
  drt__c2_1 s3_c00 (.A(a0[3]), .B(b0[3]), .Y(c00[3]));
  drt__c2_1 s3_c01 (.A(a0[3]), .B(b1[3]), .Y(c01[3]));
  drt__c2_1 s3_c10 (.A(a1[3]), .B(b0[3]), .Y(c10[3]));
  drt__c2_1 s3_c11 (.A(a1[3]), .B(b1[3]), .Y(c11[3]));
  drt__or3b_1 s3_or (.A(c00[3]), .B(c01[3]), .C(c10[3]), .Y(y1[3]));
  drt__or3dummy_1 s3_dummy (.A(c11[3]), .Y(y0[3]));
  drt__nor2b_1 s3_empty (.A(y0[3]), .B(y1[3]), .Y(empty[3]));

  // cells that no slice uses: slice 0's y1 cone seen as a NOR3 of its C-elements, which never
  // fire together, and buffered out; slice 1's VALID; and the ties
  drt__nor3b_1 s0_none (.A(c00[0]), .B(c01[0]), .C(c10[0]), .Y(none));
  drt__inv_2 s0_fired (.A(none), .Y(fired));
  drt__inv_1 s1_valid (.A(empty[1]), .Y(valid));
  drt__tiehi_1 tie_one (.HI(one));
  drt__tielo_1 tie_zero (.LO(zero));

endmodule
