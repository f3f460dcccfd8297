# the outline of INV_1 in three sites, for the tests of one trial
VERSION 5.7 ;
MACRO INV_1
  CLASS CORE ;
  SIZE 1.440 BY 3.330 ;
  SITE hebal_site ;
END INV_1
END LIBRARY
