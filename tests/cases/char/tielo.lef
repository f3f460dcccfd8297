VERSION 5.7 ;
MACRO TIELO
  CLASS CORE ;
  SIZE 1.920 BY 3.330 ;
END TIELO
END LIBRARY
