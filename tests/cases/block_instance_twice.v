module drt_block (a, b, y0, y1);
  input a, b;
  output y0, y1;

  drt__c2_1 c (.A(a), .B(b), .Y(y0));
  drt__c2_1 c (.A(b), .B(a), .Y(y1));
endmodule
