VERSION 5.8 ;

MACRO case_unknown
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.1 1.0 0.3 1.4 ;
        CIRCLE 0.2 1.2 0.1 ;
    END
  END A
END case_unknown
