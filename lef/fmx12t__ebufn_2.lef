# Written by make core (cells/ebufn/layout.py); do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fmx12t__ebufn_2
  CLASS CORE ;
  FOREIGN fmx12t__ebufn_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unit12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.950 1.105 3.120 1.525 ;
        RECT 2.905 1.105 3.120 1.275 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.520 2.125 0.690 2.545 ;
        RECT 0.520 2.125 0.775 2.295 ;
        RECT 2.470 2.215 2.640 2.545 ;
        RECT 0.605 2.295 1.390 2.465 ;
        RECT 1.220 2.295 1.390 3.825 ;
        RECT 2.170 2.295 2.340 3.825 ;
        RECT 1.220 3.655 2.340 3.825 ;
        RECT 2.170 2.295 2.555 2.545 ;
    END
  END TE_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 3.680 0.085 ;
        RECT 0.795 0.000 0.965 0.990 ;
        RECT 2.565 0.000 2.735 0.990 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 3.870 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 3.680 4.165 ;
        RECT 0.795 2.770 0.965 4.080 ;
        RECT 2.565 2.770 2.735 4.080 ;
      LAYER met1 ;
        RECT 0.000 3.840 3.680 4.320 ;
    END
  END VPWR
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.645 0.680 1.815 1.010 ;
        RECT 1.645 2.750 1.815 3.420 ;
        RECT 1.645 0.680 1.815 3.420 ;
        RECT 1.525 1.785 1.815 1.955 ;
    END
  END Z
  OBS
      LAYER li1 ;
        RECT 0.175 0.300 0.345 0.630 ;
        RECT 0.175 3.070 0.345 3.740 ;
        RECT 0.175 0.300 0.345 3.740 ;
        RECT 3.295 0.340 3.465 1.010 ;
        RECT 3.295 2.750 3.465 3.760 ;
        RECT 3.295 0.340 3.465 3.760 ;
        RECT 1.010 1.195 1.180 1.525 ;
        RECT 1.990 1.705 2.160 2.035 ;
        RECT 2.075 1.785 3.380 1.955 ;
        RECT 0.260 1.275 1.095 1.445 ;
        RECT 2.470 1.195 2.640 1.525 ;
        RECT 1.095 1.195 1.390 1.445 ;
        RECT 1.220 0.255 1.390 1.445 ;
        RECT 2.170 0.255 2.340 1.445 ;
        RECT 1.220 0.255 2.340 0.425 ;
        RECT 2.170 1.195 2.555 1.445 ;
  END
END fmx12t__ebufn_2

END LIBRARY
