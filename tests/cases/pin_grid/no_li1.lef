VERSION 5.7 ;
MACRO METAL
  CLASS CORE ;
  SIZE 0.480 BY 3.330 ;
  SITE hebal_site ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER met1 ;
        RECT 0.155 1.580 0.325 1.750 ;
    END
  END A
END METAL
END LIBRARY
