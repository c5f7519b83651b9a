module drt_block (a, b, y);
  input [1:0] a, b;
  output [1:0] y;

  drt__c2_1 c0 (.A(a[0]), .B(b[0]), .Y(y[0]));
  drt__c2_1 c1 (.A(a[1]), .B(b[2]), .Y(y[1]));
endmodule
