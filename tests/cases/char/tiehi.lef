VERSION 5.7 ;
MACRO TIEHI
  CLASS CORE ;
  SIZE 1.440 BY 3.330 ;
END TIEHI
END LIBRARY
