module drt_block (a, b, y);
  input a, b;
  output y;

  drt__c2_1 c (.A(a), .A(b), .Y(y));
endmodule
