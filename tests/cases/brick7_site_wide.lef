# brick7_site with a SIZE that differs from the rule file's 0.46 BY 2.38
VERSION 5.7 ;

SITE brick7_site
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.500 BY 2.000 ;
END brick7_site

END LIBRARY
