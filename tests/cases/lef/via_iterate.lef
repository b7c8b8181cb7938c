VERSION 5.8 ;

MACRO case_iterate
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
  OBS
    LAYER li1 ;
      RECT 0.1 0.5 0.3 2.0 ;
    VIA ITERATE 0.2 0.6 L1M1 DO 1 BY 3 STEP 0 0.5 ;
  END
END case_iterate
