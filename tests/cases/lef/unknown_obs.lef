VERSION 5.8 ;

MACRO case_unknown
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
  OBS
    LAYER li1 ;
      RECT 0.1 0.5 0.3 2.0 ;
    KEEPOUT 0.1 ;
  END
END case_unknown
