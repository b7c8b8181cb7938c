VERSION 5.8 ;

MACRO case_open
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
END case_open

MANUFACTURINGGRID 0.005
