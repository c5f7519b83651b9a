MACRO drt__tiehi_1
  SIZE 1.380 BY 4.080 ;
END drt__tiehi_1
