VERSION 5.8 ;

MACRO case_ports
  CLASS CORE ;
  SIZE 1.38 BY 2.72 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.1 1.0 0.3 1.4 ;
    END
    PORT
      CLASS CORE ;
      LAYER met1 ;
        RECT 0.9 1.0 1.3 1.2 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 1.38 0.24 ;
    END
    PORT
      LAYER li1 ;
        RECT 0 -0.085 1.38 0.085 ;
    END
  END VGND
END case_ports

END LIBRARY
