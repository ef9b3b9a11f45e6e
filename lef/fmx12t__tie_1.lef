# Written by make core (cells/tie/layout.py); do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fmx12t__tie_1
  CLASS CORE ;
  FOREIGN fmx12t__tie_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unit12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.605 0.000 0.775 0.610 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 1.570 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 1.380 4.165 ;
        RECT 0.605 2.770 0.775 4.080 ;
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 2.750 0.345 3.760 ;
        RECT 0.145 3.145 0.345 3.315 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.035 0.300 1.205 0.630 ;
        RECT 1.035 0.300 1.235 0.935 ;
    END
  END LO
  OBS
      LAYER li1 ;
        RECT 0.175 0.300 0.345 1.360 ;
        RECT 1.035 2.380 1.205 3.760 ;
        RECT 0.390 1.195 0.560 1.525 ;
        RECT 0.175 1.195 0.560 1.525 ;
        RECT 0.820 2.215 0.990 2.545 ;
        RECT 0.820 2.215 1.205 2.545 ;
  END
END fmx12t__tie_1

END LIBRARY
