# Written by make core (cells/fa/layout.py); do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fmx12t__fa_1
  CLASS CORE ;
  FOREIGN fmx12t__fa_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.420 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unit12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.210 2.215 1.380 2.545 ;
        RECT 1.210 2.125 1.380 2.545 ;
        RECT 1.900 1.195 2.070 1.525 ;
        RECT 1.900 1.195 2.070 2.295 ;
        RECT 3.825 2.045 3.995 2.375 ;
        RECT 3.825 2.045 3.995 2.375 ;
      LAYER met1 ;
        RECT 1.150 2.095 1.440 2.325 ;
        RECT 1.840 2.095 2.130 2.325 ;
        RECT 3.765 2.095 4.055 2.325 ;
        RECT 1.295 2.140 3.910 2.280 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.365 3.075 1.695 ;
        RECT 2.905 1.365 3.075 1.695 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.965 2.045 8.135 2.375 ;
        RECT 7.965 2.045 8.135 2.375 ;
    END
  END CIN
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 12.420 0.085 ;
        RECT 0.175 0.000 0.345 0.990 ;
        RECT 3.250 0.000 3.420 0.990 ;
        RECT 7.620 0.000 7.790 0.990 ;
        RECT 9.520 0.000 9.690 0.990 ;
        RECT 11.875 0.000 12.045 0.990 ;
      LAYER met1 ;
        RECT 0.000 -0.240 12.420 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 12.420 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 12.610 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 12.420 4.165 ;
        RECT 0.175 2.770 0.345 4.080 ;
        RECT 3.250 2.770 3.420 4.080 ;
        RECT 7.620 2.770 7.790 4.080 ;
        RECT 9.520 2.770 9.690 4.080 ;
        RECT 11.875 2.770 12.045 4.080 ;
      LAYER met1 ;
        RECT 0.000 3.840 12.420 4.320 ;
    END
  END VPWR
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.185 0.340 11.355 1.010 ;
        RECT 11.185 2.750 11.355 3.760 ;
        RECT 11.185 0.340 11.355 3.760 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.265 0.340 10.435 1.010 ;
        RECT 10.265 2.750 10.435 3.760 ;
        RECT 10.265 0.340 10.435 3.760 ;
    END
  END SUM
  OBS
      LAYER li1 ;
        RECT 0.865 0.365 1.035 0.695 ;
        RECT 0.865 3.070 1.035 3.740 ;
        RECT 0.865 0.365 1.035 3.740 ;
        RECT 1.555 0.365 1.725 0.695 ;
        RECT 1.555 3.070 1.725 3.740 ;
        RECT 1.555 0.365 1.725 3.740 ;
        RECT 2.245 0.365 2.415 0.695 ;
        RECT 2.245 3.070 2.415 3.740 ;
        RECT 2.245 0.365 2.415 3.740 ;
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
        RECT 8.310 0.340 8.480 1.010 ;
        RECT 8.310 2.750 8.480 3.760 ;
        RECT 8.310 0.340 8.480 3.760 ;
        RECT 8.830 0.340 9.000 1.010 ;
        RECT 8.830 2.750 9.000 3.760 ;
        RECT 8.830 0.340 9.000 3.760 ;
        RECT 4.515 2.215 4.685 2.545 ;
        RECT 4.515 2.215 4.685 2.975 ;
        RECT 5.205 1.195 5.375 1.525 ;
        RECT 5.205 1.195 5.375 2.975 ;
        RECT 5.895 2.215 6.065 2.545 ;
        RECT 5.895 2.215 6.065 2.975 ;
        RECT 6.585 1.195 6.755 1.525 ;
        RECT 6.585 1.195 6.755 2.975 ;
        RECT 9.175 2.215 9.345 2.545 ;
        RECT 9.175 2.215 9.345 2.975 ;
        RECT 11.530 1.195 11.700 1.525 ;
        RECT 11.530 0.765 11.700 1.525 ;
        RECT 4.515 1.195 4.685 1.525 ;
        RECT 4.515 1.195 4.685 1.615 ;
        RECT 5.895 1.195 6.065 1.525 ;
        RECT 5.895 1.195 6.065 1.615 ;
        RECT 9.865 1.195 10.035 1.525 ;
        RECT 9.865 0.425 10.035 1.525 ;
        RECT 1.210 1.195 1.380 1.525 ;
        RECT 1.210 0.765 1.380 1.525 ;
        RECT 7.275 2.215 7.445 2.545 ;
        RECT 7.275 2.215 7.445 3.655 ;
        RECT 0.520 1.365 0.690 1.695 ;
        RECT 0.520 1.365 0.690 1.695 ;
      LAYER met1 ;
        RECT 1.495 2.775 1.785 3.005 ;
        RECT 4.455 2.775 4.745 3.005 ;
        RECT 5.145 2.775 5.435 3.005 ;
        RECT 5.835 2.775 6.125 3.005 ;
        RECT 6.525 2.775 6.815 3.005 ;
        RECT 9.115 2.775 9.405 3.005 ;
        RECT 1.640 2.820 9.260 2.960 ;
        RECT 4.800 0.735 5.090 0.965 ;
        RECT 11.470 0.735 11.760 0.965 ;
        RECT 4.945 0.780 11.615 0.920 ;
        RECT 4.455 1.415 4.745 1.645 ;
        RECT 5.835 1.415 6.125 1.645 ;
        RECT 8.770 1.415 9.060 1.645 ;
        RECT 4.600 1.460 8.915 1.600 ;
        RECT 6.180 0.395 6.470 0.625 ;
        RECT 9.805 0.395 10.095 0.625 ;
        RECT 6.325 0.440 9.950 0.580 ;
        RECT 1.150 0.735 1.440 0.965 ;
        RECT 4.110 0.735 4.400 0.965 ;
        RECT 1.295 0.780 4.255 0.920 ;
        RECT 5.490 3.455 5.780 3.685 ;
        RECT 7.215 3.455 7.505 3.685 ;
        RECT 8.250 3.455 8.540 3.685 ;
        RECT 5.635 3.500 8.395 3.640 ;
        RECT 0.460 1.415 0.750 1.645 ;
        RECT 2.185 1.415 2.475 1.645 ;
        RECT 0.605 1.460 2.330 1.600 ;
  END
END fmx12t__fa_1

END LIBRARY
