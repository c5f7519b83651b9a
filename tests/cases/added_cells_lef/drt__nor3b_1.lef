MACRO drt__nor3b_1
  SIZE 4.140 BY 4.080 ;
END drt__nor3b_1
