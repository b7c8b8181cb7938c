VERSION 5.8 ;

UNITS
  TIME NANOSECONDS 1 ;
  CAPACITANCE PICOFARADS 1 ;
  RESISTANCE OHMS 1 ;
  DATABASE MICRONS 2000 ;
END UNITS

MANUFACTURINGGRID 0.005 ;

SITE case_site
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
END case_site

END LIBRARY
