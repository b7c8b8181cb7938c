VERSION 5.8 ;

PROPERTYDEFINITIONS
  MACRO note STRING ;
END PROPERTYDEFINITIONS

MACRO case_quote
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
  PROPERTY note "no end ;
END case_quote
