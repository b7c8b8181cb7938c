# a case of tests/test_check_lefgds.py: lef/brick7__dly2_1.lef with its VNB rectangle moved 0.09 um down
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO brick7__dly2_1
  CLASS CORE ;
  FOREIGN brick7__dly2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 25.760 BY 2.380 ;
  SYMMETRY X Y ;
  SITE brick7_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.197250 ;
    PORT
      LAYER li1 ;
        RECT 16.705 0.765 16.875 1.615 ;
    END
  END A
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.197250 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.765 0.775 1.615 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.197250 ;
    PORT
      LAYER li1 ;
        RECT 15.325 0.425 15.495 1.615 ;
    END
  END S1
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 25.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.090 25.760 0.940 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.030 25.950 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 25.760 2.620 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.828725 ;
    PORT
      LAYER li1 ;
        RECT 23.145 0.265 23.315 2.030 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 25.760 0.085 ;
        RECT 0.945 0.085 1.115 0.595 ;
        RECT 7.805 0.085 7.975 0.595 ;
        RECT 14.935 0.085 15.105 0.595 ;
        RECT 16.235 0.085 16.405 0.595 ;
        RECT 22.360 0.085 22.530 0.595 ;
        RECT 24.650 0.085 24.820 0.595 ;
        RECT 0.175 0.265 0.345 2.030 ;
        RECT 5.295 0.265 5.465 2.030 ;
        RECT 10.585 0.265 10.755 2.030 ;
        RECT 15.715 0.265 15.885 2.030 ;
        RECT 21.840 0.265 22.010 0.765 ;
        RECT 24.095 0.265 24.265 0.595 ;
        RECT 2.860 0.425 3.030 1.095 ;
        RECT 5.985 0.425 6.155 1.095 ;
        RECT 21.215 0.425 21.385 1.095 ;
        RECT 24.990 0.425 25.160 1.095 ;
        RECT 1.160 0.765 1.330 1.095 ;
        RECT 4.790 0.765 4.960 1.615 ;
        RECT 6.520 0.765 6.690 1.615 ;
        RECT 7.055 0.765 7.225 1.275 ;
        RECT 7.590 0.765 7.760 1.095 ;
        RECT 9.050 0.765 9.220 1.275 ;
        RECT 10.205 0.765 10.375 1.615 ;
        RECT 13.020 0.765 13.190 1.275 ;
        RECT 14.720 0.765 14.890 1.095 ;
        RECT 18.785 0.765 18.955 1.615 ;
        RECT 21.840 0.765 22.745 1.095 ;
        RECT 24.310 0.765 24.480 1.360 ;
        RECT 21.840 1.095 22.010 2.030 ;
        RECT 0.945 1.360 1.115 2.295 ;
        RECT 7.805 1.360 7.975 2.295 ;
        RECT 14.935 1.360 15.105 2.295 ;
        RECT 16.235 1.360 16.405 2.295 ;
        RECT 22.360 1.360 22.530 2.295 ;
        RECT 23.575 1.360 23.745 2.295 ;
        RECT 24.095 1.360 24.480 1.615 ;
        RECT 24.650 1.360 24.820 2.295 ;
        RECT 25.205 1.360 25.375 2.030 ;
        RECT 24.095 1.615 24.265 2.030 ;
        RECT 0.000 2.295 25.760 2.465 ;
      LAYER met1 ;
        RECT 0.115 0.395 0.405 0.440 ;
        RECT 2.800 0.395 3.090 0.440 ;
        RECT 5.925 0.395 6.215 0.440 ;
        RECT 21.155 0.395 21.445 0.440 ;
        RECT 24.035 0.395 24.325 0.440 ;
        RECT 24.930 0.395 25.220 0.440 ;
        RECT 0.115 0.440 6.215 0.580 ;
        RECT 21.155 0.440 25.220 0.580 ;
        RECT 0.115 0.580 0.405 0.625 ;
        RECT 2.800 0.580 3.090 0.625 ;
        RECT 5.925 0.580 6.215 0.625 ;
        RECT 21.155 0.580 21.445 0.625 ;
        RECT 24.035 0.580 24.325 0.625 ;
        RECT 24.930 0.580 25.220 0.625 ;
        RECT 1.100 0.735 1.390 0.780 ;
        RECT 7.530 0.735 7.820 0.780 ;
        RECT 14.660 0.735 14.950 0.780 ;
        RECT 16.645 0.735 16.935 0.780 ;
        RECT 1.100 0.780 16.935 0.920 ;
        RECT 1.100 0.920 1.390 0.965 ;
        RECT 7.530 0.920 7.820 0.965 ;
        RECT 14.660 0.920 14.950 0.965 ;
        RECT 16.645 0.920 16.935 0.965 ;
        RECT 6.995 1.075 7.285 1.120 ;
        RECT 8.990 1.075 9.280 1.120 ;
        RECT 12.960 1.075 13.250 1.120 ;
        RECT 15.655 1.075 15.945 1.120 ;
        RECT 6.995 1.120 15.945 1.260 ;
        RECT 6.995 1.260 7.285 1.305 ;
        RECT 8.990 1.260 9.280 1.305 ;
        RECT 12.960 1.260 13.250 1.305 ;
        RECT 15.655 1.260 15.945 1.305 ;
        RECT 0.545 1.415 0.835 1.460 ;
        RECT 4.730 1.415 5.020 1.460 ;
        RECT 6.460 1.415 6.750 1.460 ;
        RECT 10.145 1.415 10.435 1.460 ;
        RECT 15.265 1.415 15.555 1.460 ;
        RECT 18.725 1.415 19.015 1.460 ;
        RECT 25.145 1.415 25.435 1.460 ;
        RECT 0.545 1.460 5.020 1.600 ;
        RECT 6.460 1.460 15.555 1.600 ;
        RECT 18.725 1.460 25.435 1.600 ;
        RECT 0.545 1.600 0.835 1.645 ;
        RECT 4.730 1.600 5.020 1.645 ;
        RECT 6.460 1.600 6.750 1.645 ;
        RECT 10.145 1.600 10.435 1.645 ;
        RECT 15.265 1.600 15.555 1.645 ;
        RECT 18.725 1.600 19.015 1.645 ;
        RECT 25.145 1.600 25.435 1.645 ;
        RECT 5.235 1.755 5.525 1.800 ;
        RECT 10.525 1.755 10.815 1.800 ;
        RECT 21.780 1.755 22.070 1.800 ;
        RECT 5.235 1.800 22.070 1.940 ;
        RECT 5.235 1.940 5.525 1.985 ;
        RECT 10.525 1.940 10.815 1.985 ;
        RECT 21.780 1.940 22.070 1.985 ;
  END
END brick7__dly2_1

END LIBRARY
