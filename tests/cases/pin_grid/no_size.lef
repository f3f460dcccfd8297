VERSION 5.7 ;
MACRO BAR
  CLASS CORE ;
  SITE hebal_site ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.580 0.805 1.750 ;
    END
  END A
END BAR
END LIBRARY
