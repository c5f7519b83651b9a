MACRO drt__inv_1
  SIZE 1.380 BY 4.080 ;
END drt__inv_1
