VERSION 5.7 ;
MACRO drt__whole_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 4.080 ;
  SITE unit12t ;
END drt__whole_1
MACRO drt__over_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.301 BY 4.080 ;
  SITE unit12t ;
END drt__over_1
END LIBRARY
