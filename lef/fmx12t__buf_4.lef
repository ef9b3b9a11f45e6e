# Written by make core (cells/buf/layout.py); do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fmx12t__buf_4
  CLASS CORE ;
  FOREIGN fmx12t__buf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unit12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.520 2.125 0.690 2.545 ;
        RECT 0.520 2.125 0.775 2.295 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 3.220 0.085 ;
        RECT 0.735 0.000 0.905 0.610 ;
        RECT 1.725 0.000 1.895 0.610 ;
        RECT 2.585 0.000 2.755 0.610 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.220 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 3.410 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 3.220 4.165 ;
        RECT 0.735 2.770 0.905 4.080 ;
        RECT 1.725 2.770 1.895 4.080 ;
        RECT 2.585 2.770 2.755 4.080 ;
      LAYER met1 ;
        RECT 0.000 3.840 3.220 4.320 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.295 0.300 1.465 0.630 ;
        RECT 1.295 2.750 1.465 3.760 ;
        RECT 1.295 0.300 1.465 3.760 ;
        RECT 2.155 0.300 2.325 0.630 ;
        RECT 2.155 2.750 2.325 3.760 ;
        RECT 2.155 0.300 2.325 3.760 ;
        RECT 1.295 2.125 2.325 2.295 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.175 0.300 0.345 0.630 ;
        RECT 0.175 2.750 0.345 3.760 ;
        RECT 0.175 0.300 0.345 3.760 ;
        RECT 0.950 1.195 1.120 1.525 ;
        RECT 0.175 1.275 1.035 1.445 ;
  END
END fmx12t__buf_4

END LIBRARY
