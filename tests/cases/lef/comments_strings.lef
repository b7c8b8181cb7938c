# a comment on a line of its own
VERSION 5.8 ; # a comment after a statement
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  MACRO note STRING ;
  MACRO wrapped STRING ;
END PROPERTYDEFINITIONS

MACRO case_strings # the name ends before this comment
  CLASS CORE ;
  SIZE 0.46
    BY 2.72 ;
  PROPERTY note "a # here is no comment ; nor is this the end" ;
  PROPERTY wrapped "a string
    over two lines ;" ;
  Symmetry X Y ;
END case_strings

END LIBRARY
