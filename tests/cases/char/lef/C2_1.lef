VERSION 5.8 ;
MACRO C2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SITE CoreSite ;
END C2_1
END LIBRARY
