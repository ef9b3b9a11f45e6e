# Written by make core (cells/xnx2/layout.py); do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fmx12t__xnx2_1
  CLASS CORE ;
  FOREIGN fmx12t__xnx2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unit12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.670 1.785 2.000 1.955 ;
        RECT 3.955 1.785 4.285 1.955 ;
        RECT 1.670 1.785 4.285 1.955 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.810 2.125 3.140 2.295 ;
        RECT 0.845 2.045 1.015 2.375 ;
        RECT 4.940 2.045 5.110 2.375 ;
        RECT 0.845 2.125 5.110 2.295 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 5.980 0.085 ;
        RECT 0.630 0.000 0.800 0.890 ;
        RECT 4.725 0.000 4.895 0.890 ;
        RECT 2.010 0.000 2.180 0.890 ;
        RECT 2.890 0.000 3.060 0.890 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.980 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 6.170 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 5.980 4.165 ;
        RECT 1.060 3.090 1.230 4.080 ;
        RECT 5.155 3.090 5.325 4.080 ;
        RECT 2.890 3.090 3.060 4.080 ;
        RECT 3.775 3.090 3.945 4.080 ;
      LAYER met1 ;
        RECT 0.000 3.840 5.980 4.320 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.340 0.345 1.145 ;
        RECT 1.490 0.340 1.660 1.145 ;
        RECT 0.175 1.060 1.660 1.230 ;
        RECT 0.175 2.750 0.345 3.760 ;
        RECT 0.085 0.340 0.255 3.760 ;
        RECT 0.085 2.125 0.315 2.295 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.585 0.340 5.755 1.010 ;
        RECT 4.295 2.750 4.465 3.760 ;
        RECT 5.585 2.750 5.755 3.760 ;
        RECT 4.295 2.750 5.755 2.920 ;
        RECT 5.710 0.340 5.880 3.760 ;
        RECT 5.585 2.125 5.835 2.295 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.630 2.750 0.800 3.760 ;
        RECT 1.490 2.750 1.660 3.760 ;
        RECT 0.630 2.750 1.660 2.920 ;
        RECT 2.440 0.410 2.610 1.530 ;
        RECT 2.010 2.750 2.180 3.760 ;
        RECT 3.775 0.340 3.945 1.530 ;
        RECT 3.345 3.070 3.515 3.740 ;
        RECT 4.295 0.340 4.465 1.145 ;
        RECT 5.155 0.340 5.325 1.145 ;
        RECT 4.295 1.060 5.325 1.230 ;
        RECT 0.425 1.400 0.595 1.730 ;
        RECT 5.370 1.400 5.540 1.730 ;
        RECT 0.425 1.445 2.610 1.615 ;
        RECT 3.345 1.445 5.540 1.615 ;
      LAYER met1 ;
        RECT 1.980 1.385 2.210 1.675 ;
        RECT 1.980 2.690 2.210 2.980 ;
        RECT 2.025 1.530 2.165 2.835 ;
        RECT 3.315 1.385 3.545 1.675 ;
        RECT 3.315 3.010 3.545 3.300 ;
        RECT 3.360 1.530 3.500 3.155 ;
  END
END fmx12t__xnx2_1

END LIBRARY
