# Written by make core (cells/muxtg2/layout.py); do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fmx12t__muxtg2_1
  CLASS CORE ;
  FOREIGN fmx12t__muxtg2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unit12t ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.635 1.235 1.965 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.785 3.075 2.115 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 2.125 0.775 2.545 ;
        RECT 1.640 2.215 1.810 2.545 ;
        RECT 2.110 1.195 2.280 1.525 ;
        RECT 0.690 2.295 2.280 2.465 ;
        RECT 2.110 1.360 2.280 2.380 ;
    END
  END S
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 4.140 0.085 ;
        RECT 0.835 0.000 1.005 0.675 ;
        RECT 3.150 0.000 3.320 0.675 ;
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.140 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 4.330 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 4.140 4.165 ;
        RECT 0.835 3.090 1.005 4.080 ;
        RECT 3.150 3.090 3.320 4.080 ;
      LAYER met1 ;
        RECT 0.000 3.840 4.140 4.320 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.725 0.340 3.895 1.010 ;
        RECT 3.725 2.750 3.895 3.760 ;
        RECT 3.725 0.340 3.895 3.760 ;
        RECT 3.725 1.785 3.995 1.955 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.260 0.365 0.430 0.695 ;
        RECT 0.260 3.070 0.430 3.740 ;
        RECT 0.260 0.365 0.430 3.740 ;
        RECT 1.410 0.365 1.580 0.695 ;
        RECT 1.410 3.070 1.580 3.740 ;
        RECT 1.870 0.365 2.040 0.695 ;
        RECT 1.870 3.070 2.040 3.740 ;
        RECT 2.560 0.365 2.730 0.695 ;
        RECT 2.560 3.070 2.730 3.740 ;
        RECT 2.560 0.365 2.730 3.740 ;
        RECT 1.630 1.195 1.800 1.525 ;
        RECT 3.380 1.195 3.550 1.525 ;
        RECT 0.345 1.275 1.715 1.445 ;
      LAYER met1 ;
        RECT 1.380 0.415 1.610 0.705 ;
        RECT 1.380 3.260 1.610 3.550 ;
        RECT 1.470 0.560 1.610 3.405 ;
        RECT 1.840 0.415 2.070 0.705 ;
        RECT 1.840 3.260 2.070 3.550 ;
        RECT 1.885 0.560 2.025 3.405 ;
        RECT 3.320 1.245 3.610 1.475 ;
        RECT 1.885 1.245 3.610 1.475 ;
  END
END fmx12t__muxtg2_1

END LIBRARY
