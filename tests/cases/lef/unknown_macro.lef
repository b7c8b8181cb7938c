VERSION 5.8 ;

MACRO case_unknown
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
  DRIVE 4 ;
END case_unknown
