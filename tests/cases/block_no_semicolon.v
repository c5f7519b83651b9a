module drt_block (a, b, y0, y1);
  input a, b;
  output y0, y1;

  drt__c2_1 c0 (.A(a), .B(b), .Y(y0))
  drt__c2_1 c1 (.A(b), .B(a), .Y(y1));
endmodule
