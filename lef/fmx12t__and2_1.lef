# Written by make core (cells/and2/layout.py); do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fmx12t__and2_1
  CLASS CORE ;
  FOREIGN fmx12t__and2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unit12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.685 2.125 1.855 2.545 ;
        RECT 1.685 2.125 2.155 2.295 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.995 2.125 1.165 2.545 ;
        RECT 0.605 2.125 1.165 2.295 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.735 0.000 0.905 0.610 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 2.490 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 2.300 4.165 ;
        RECT 0.735 2.770 0.905 4.080 ;
        RECT 1.900 2.770 2.070 4.080 ;
      LAYER met1 ;
        RECT 0.000 3.840 2.300 4.320 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.300 0.345 0.630 ;
        RECT 0.175 2.750 0.345 3.760 ;
        RECT 0.175 0.300 0.345 3.760 ;
        RECT 0.145 1.785 0.345 1.955 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 1.340 1.360 1.510 3.760 ;
        RECT 1.900 0.340 2.070 1.360 ;
        RECT 0.520 1.195 0.690 1.525 ;
        RECT 0.520 1.275 2.070 1.445 ;
  END
END fmx12t__and2_1

END LIBRARY
