VERSION 5.7 ;
MACRO TH22_A
  CLASS CORE ;
  SIZE 4.320 BY 3.330 ;
  SITE hebal_site ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.720 1.285 1.750 ;
        RECT 0.915 1.550 2.370 1.720 ;
    END
  END A
END TH22_A
END LIBRARY
