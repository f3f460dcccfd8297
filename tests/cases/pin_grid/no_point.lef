VERSION 5.7 ;
MACRO NONE
  CLASS CORE ;
  SIZE 0.480 BY 3.330 ;
  SITE hebal_site ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.700 0.325 1.870 ;
    END
  END A
END NONE
END LIBRARY
