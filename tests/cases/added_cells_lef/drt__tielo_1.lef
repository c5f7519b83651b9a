MACRO drt__tielo_1
  SIZE 1.380 BY 4.080 ;
END drt__tielo_1
