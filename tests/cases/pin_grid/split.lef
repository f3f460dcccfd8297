VERSION 5.7 ;
MACRO SPLIT
  CLASS CORE ;
  SIZE 0.480 BY 3.330 ;
  SITE hebal_site ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.580 0.240 1.750 ;
        RECT 0.240 1.580 0.325 1.750 ;
    END
  END A
END SPLIT
END LIBRARY
