# Written by make core (cells/and2/layout.py); do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fmx12t__and2_2
  CLASS CORE ;
  FOREIGN fmx12t__and2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unit12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.115 2.125 2.285 2.545 ;
        RECT 2.115 2.125 2.615 2.295 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.425 2.125 1.595 2.545 ;
        RECT 1.065 2.125 1.595 2.295 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 2.760 0.085 ;
        RECT 0.175 0.000 0.345 0.610 ;
        RECT 1.165 0.000 1.335 0.610 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 2.950 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 2.760 4.165 ;
        RECT 0.175 2.770 0.345 4.080 ;
        RECT 1.165 2.770 1.335 4.080 ;
        RECT 2.330 2.770 2.500 4.080 ;
      LAYER met1 ;
        RECT 0.000 3.840 2.760 4.320 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.300 0.775 0.630 ;
        RECT 0.605 2.750 0.775 3.760 ;
        RECT 0.605 0.300 0.775 3.760 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 1.770 1.360 1.940 3.760 ;
        RECT 2.330 0.340 2.500 1.360 ;
        RECT 0.950 1.195 1.120 1.525 ;
        RECT 0.950 1.275 2.500 1.445 ;
  END
END fmx12t__and2_2

END LIBRARY
