VERSION 5.8 ;
BUSBITCHARS "[]" ;
CELLGRID 0.46 ;

SITE case_site
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
END case_site
