VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO lef_no_li1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SITE unit12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.160 1.730 0.300 2.010 ;
    END
  END A
END lef_no_li1
MACRO lef_garbled_pin
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SITE unit12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.785 0.315 ;
    END
  END A
END lef_garbled_pin
MACRO lef_garbled_obs
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SITE unit12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.785 0.315 1.955 ;
    END
  END A
  OBS
      LAYER met1 ;
        RECT 0.600 1.500 0.740 2.4x0 ;
  END
END lef_garbled_obs
END LIBRARY
