# Written by make core (cells/ha/layout.py); do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fmx12t__ha_2
  CLASS CORE ;
  FOREIGN fmx12t__ha_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.660 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unit12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.705 3.995 2.035 ;
        RECT 3.825 1.705 3.995 2.035 ;
        RECT 5.205 1.195 5.375 1.525 ;
        RECT 5.205 1.195 5.375 1.955 ;
        RECT 4.515 2.215 4.685 2.545 ;
        RECT 4.515 1.785 4.685 2.545 ;
        RECT 6.585 1.195 6.755 1.525 ;
        RECT 6.585 1.195 6.755 1.955 ;
        RECT 5.895 2.215 6.065 2.545 ;
        RECT 5.895 1.785 6.065 2.545 ;
      LAYER met1 ;
        RECT 3.765 1.755 4.055 1.985 ;
        RECT 4.455 1.755 4.745 1.985 ;
        RECT 5.145 1.755 5.435 1.985 ;
        RECT 5.835 1.755 6.125 1.985 ;
        RECT 6.525 1.755 6.815 1.985 ;
        RECT 3.910 1.800 6.670 1.940 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.705 2.615 2.035 ;
        RECT 2.445 1.705 2.615 2.035 ;
        RECT 3.135 1.705 3.305 2.035 ;
        RECT 3.135 1.705 3.305 2.035 ;
      LAYER met1 ;
        RECT 2.385 1.755 2.675 1.985 ;
        RECT 3.075 1.755 3.365 1.985 ;
        RECT 2.530 1.800 3.220 1.940 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 9.660 0.085 ;
        RECT 0.175 0.000 0.345 0.990 ;
        RECT 1.755 0.000 1.925 0.990 ;
        RECT 3.480 0.000 3.650 0.990 ;
        RECT 7.620 0.000 7.790 0.990 ;
        RECT 9.115 0.000 9.285 0.990 ;
      LAYER met1 ;
        RECT 0.000 -0.240 9.660 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.660 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 9.850 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 9.660 4.165 ;
        RECT 0.175 2.770 0.345 4.080 ;
        RECT 1.755 2.770 1.925 4.080 ;
        RECT 3.480 2.770 3.650 4.080 ;
        RECT 7.620 2.770 7.790 4.080 ;
        RECT 9.115 2.770 9.285 4.080 ;
      LAYER met1 ;
        RECT 0.000 3.840 9.660 4.320 ;
    END
  END VPWR
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.340 1.235 1.010 ;
        RECT 1.065 2.750 1.235 3.760 ;
        RECT 1.065 0.340 1.235 3.760 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.425 0.340 8.595 1.010 ;
        RECT 8.425 2.750 8.595 3.760 ;
        RECT 8.425 0.340 8.595 3.760 ;
    END
  END SUM
  OBS
      LAYER li1 ;
        RECT 2.790 0.340 2.960 1.010 ;
        RECT 2.790 2.750 2.960 3.760 ;
        RECT 2.790 0.340 2.960 3.760 ;
        RECT 4.170 0.365 4.340 0.695 ;
        RECT 4.170 3.070 4.340 3.740 ;
        RECT 4.170 0.365 4.340 3.740 ;
        RECT 4.860 0.365 5.030 0.695 ;
        RECT 4.860 3.070 5.030 3.740 ;
        RECT 4.860 0.365 5.030 3.740 ;
        RECT 5.550 0.365 5.720 0.695 ;
        RECT 5.550 3.070 5.720 3.740 ;
        RECT 5.550 0.365 5.720 3.740 ;
        RECT 6.240 0.365 6.410 0.695 ;
        RECT 6.240 3.070 6.410 3.740 ;
        RECT 6.240 0.365 6.410 3.740 ;
        RECT 6.930 0.365 7.100 0.695 ;
        RECT 6.930 3.070 7.100 3.740 ;
        RECT 6.930 0.365 7.100 3.740 ;
        RECT 5.205 2.215 5.375 2.545 ;
        RECT 5.205 2.215 5.375 2.635 ;
        RECT 6.585 2.215 6.755 2.545 ;
        RECT 6.585 2.215 6.755 2.635 ;
        RECT 7.275 1.195 7.445 1.525 ;
        RECT 7.275 1.105 7.445 1.525 ;
        RECT 0.520 1.195 0.690 1.525 ;
        RECT 0.520 0.765 0.690 1.525 ;
        RECT 1.410 1.195 1.580 1.525 ;
        RECT 1.410 0.765 1.580 1.525 ;
        RECT 7.965 1.195 8.135 1.525 ;
        RECT 7.965 0.765 8.135 1.525 ;
        RECT 8.770 1.195 8.940 1.525 ;
        RECT 8.770 0.765 8.940 1.525 ;
      LAYER met1 ;
        RECT 4.110 2.435 4.400 2.665 ;
        RECT 5.145 2.435 5.435 2.665 ;
        RECT 6.525 2.435 6.815 2.665 ;
        RECT 4.255 2.480 6.670 2.620 ;
        RECT 2.730 1.075 3.020 1.305 ;
        RECT 5.490 1.075 5.780 1.305 ;
        RECT 7.215 1.075 7.505 1.305 ;
        RECT 2.875 1.120 7.360 1.260 ;
        RECT 0.460 0.735 0.750 0.965 ;
        RECT 1.350 0.735 1.640 0.965 ;
        RECT 4.800 0.735 5.090 0.965 ;
        RECT 0.605 0.780 4.945 0.920 ;
        RECT 6.180 0.735 6.470 0.965 ;
        RECT 7.905 0.735 8.195 0.965 ;
        RECT 8.710 0.735 9.000 0.965 ;
        RECT 6.325 0.780 8.855 0.920 ;
  END
END fmx12t__ha_2

END LIBRARY
