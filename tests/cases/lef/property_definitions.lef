VERSION 5.8 ;

PROPERTYDEFINITIONS
  LIBRARY release STRING "one" ;
  LAYER LEF58_TYPE STRING ;
  MACRO maskLayoutSubType STRING ;
  MACRO prCellType STRING ;
  PIN drive INTEGER RANGE 1 16 ;
END PROPERTYDEFINITIONS

MACRO case_property
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
  PROPERTY maskLayoutSubType "abstract" ;
  PROPERTY prCellType "standard" ;
END case_property

END LIBRARY
