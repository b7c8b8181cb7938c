VERSION 5.8 ;

MACRO case_unknown
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
  PIN A
    DIRECTION INPUT ;
    SLEW 0.1 ;
    PORT
      LAYER li1 ;
        RECT 0.1 1.0 0.3 1.4 ;
    END
  END A
END case_unknown
