VERSION 5.7 ;
MACRO BAR
  CLASS CORE ;
  SIZE 1.440 BY 3.330 ;
  SITE hebal_site ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.580 0.805 1.745 ;
    END
  END A
END BAR
END LIBRARY
