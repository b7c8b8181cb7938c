VERSION 5.7 ;

MACRO brick7__inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.380 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A

END LIBRARY
