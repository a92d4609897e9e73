VERSION 5.7 ;
MACRO two
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 1.000 1.000 1.200 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.400 1.000 2.000 1.200 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.200 2.000 2.200 2.160 ;
    LAYER Metal2 ;
      RECT 2.190 0.500 2.390 3.000 ;
  END
END two
END LIBRARY
