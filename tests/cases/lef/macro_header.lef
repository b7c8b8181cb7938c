VERSION 5.8 ;

MACRO case_header
  CLASS CORE ;
  FOREIGN case_header -0.1 0.2 ;
  ORIGIN 0.1 -0.2 ;
  SIZE 1.38 BY 2.72 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
END case_header

MACRO case_plain
  CLASS CORE SPACER ;
  FOREIGN case_plain ;
  ORIGIN 0 0 ;
  SIZE 0.46 BY 2.72 ;
  SYMMETRY Y ;
  SITE unithd ;
END case_plain

END LIBRARY
