VERSION 5.8 ;
BUSBITCHARS "<>" ;
DIVIDERCHAR ":" ;

MACRO case_bus
  CLASS CORE ;
  SIZE 0.92 BY 2.72 ;
  PIN D<0>
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.1 1.0 0.3 1.4 ;
    END
  END D<0>
  PIN D<1>
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.5 1.0 0.7 1.4 ;
    END
  END D<1>
END case_bus

END LIBRARY
