# Written by make core (cells/ebufn/layout.py); do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fmx12t__ebufn_1
  CLASS CORE ;
  FOREIGN fmx12t__ebufn_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unit12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.585 1.105 2.755 1.525 ;
        RECT 2.585 1.105 3.075 1.275 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.520 2.125 0.690 2.545 ;
        RECT 0.520 2.125 0.775 2.295 ;
    END
  END TE_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 3.220 0.085 ;
        RECT 0.795 0.000 0.965 0.990 ;
        RECT 2.800 0.000 2.970 0.675 ;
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
        RECT 0.795 2.770 0.965 4.080 ;
        RECT 2.800 3.090 2.970 4.080 ;
      LAYER met1 ;
        RECT 0.000 3.840 3.220 4.320 ;
    END
  END VPWR
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.645 0.340 1.815 1.010 ;
        RECT 1.645 2.750 1.815 3.760 ;
        RECT 1.645 0.340 1.815 3.760 ;
        RECT 1.525 1.785 1.815 1.955 ;
    END
  END Z
  OBS
      LAYER li1 ;
        RECT 0.175 0.300 0.345 0.630 ;
        RECT 0.175 3.450 0.345 3.780 ;
        RECT 0.175 0.300 0.345 3.780 ;
        RECT 2.165 0.365 2.335 0.695 ;
        RECT 2.165 3.070 2.335 3.740 ;
        RECT 2.165 0.365 2.335 3.740 ;
        RECT 1.010 1.195 1.180 1.525 ;
        RECT 2.165 1.705 2.335 2.035 ;
        RECT 0.260 1.275 1.095 1.445 ;
  END
END fmx12t__ebufn_1

END LIBRARY
