# Written by make core (cells/inv/layout.py); do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fmx12t__inv_4
  CLASS CORE ;
  FOREIGN fmx12t__inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unit12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.195 1.235 1.615 ;
        RECT 1.065 1.275 1.235 1.615 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.175 0.000 0.345 0.610 ;
        RECT 1.035 0.000 1.205 0.610 ;
        RECT 1.895 0.000 2.065 0.610 ;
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
        RECT 0.175 2.770 0.345 4.080 ;
        RECT 1.035 2.770 1.205 4.080 ;
        RECT 1.895 2.770 2.065 4.080 ;
      LAYER met1 ;
        RECT 0.000 3.840 2.300 4.320 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.300 0.775 0.630 ;
        RECT 0.605 2.750 0.775 3.760 ;
        RECT 0.605 0.300 0.775 3.760 ;
        RECT 1.465 0.300 1.635 0.630 ;
        RECT 1.465 2.750 1.635 3.760 ;
        RECT 1.465 0.300 1.635 3.760 ;
        RECT 0.605 2.125 1.635 2.295 ;
    END
  END Y
END fmx12t__inv_4

END LIBRARY
