VERSION 5.8 ;

SITE case_site
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
  ORIENT N ;
END case_site
