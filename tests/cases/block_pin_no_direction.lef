VERSION 5.7 ;
MACRO drt__c2_1
  CLASS CORE ;
  SIZE 2.300 BY 4.080 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN B
    USE SIGNAL ;
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
END drt__c2_1
END LIBRARY
