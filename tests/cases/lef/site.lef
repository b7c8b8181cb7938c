VERSION 5.8 ;

SITE case_single
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
END case_single

SITE case_double
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.46 BY 5.44 ;
END case_double

END LIBRARY
