VERSION 5.7 ;

MACRO brick7__inv_1
  CLASS CORE ;
  SIZE 1.380 2.380 ;
  SITE brick7_site ;
END brick7__inv_1

END LIBRARY
