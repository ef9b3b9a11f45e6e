# Written by make core (cells/cmp42/layout.py); do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fmx12t__cmp42_1
  CLASS CORE ;
  FOREIGN fmx12t__cmp42_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 23.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unit12t ;
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 21.305 1.705 21.475 2.035 ;
        RECT 21.305 1.705 21.475 2.035 ;
    END
  END CIN
  PIN X1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 2.045 2.155 2.375 ;
        RECT 1.985 2.045 2.155 2.375 ;
        RECT 3.365 2.215 3.535 2.545 ;
        RECT 3.365 2.125 3.535 2.545 ;
        RECT 4.055 1.195 4.225 1.525 ;
        RECT 4.055 1.195 4.225 2.295 ;
      LAYER met1 ;
        RECT 1.925 2.095 2.215 2.325 ;
        RECT 3.305 2.095 3.595 2.325 ;
        RECT 3.995 2.095 4.285 2.325 ;
        RECT 2.070 2.140 4.140 2.280 ;
    END
  END X1
  PIN X2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.705 0.775 2.035 ;
        RECT 0.605 1.705 0.775 2.035 ;
    END
  END X2
  PIN X3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.125 2.045 6.295 2.375 ;
        RECT 6.125 2.045 6.295 2.375 ;
        RECT 14.240 2.215 14.410 2.545 ;
        RECT 14.240 2.125 14.410 2.545 ;
        RECT 14.930 1.195 15.100 1.525 ;
        RECT 14.930 1.195 15.100 2.295 ;
      LAYER met1 ;
        RECT 6.065 2.095 6.355 2.325 ;
        RECT 14.180 2.095 14.470 2.325 ;
        RECT 14.870 2.095 15.160 2.325 ;
        RECT 6.210 2.140 15.015 2.280 ;
    END
  END X3
  PIN X4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 20.385 1.705 20.555 2.035 ;
        RECT 20.385 1.705 20.555 2.035 ;
    END
  END X4
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 23.460 0.085 ;
        RECT 0.950 0.000 1.120 0.990 ;
        RECT 2.330 0.000 2.500 0.675 ;
        RECT 6.470 0.000 6.640 0.675 ;
        RECT 8.715 0.000 8.885 0.990 ;
        RECT 11.995 0.000 12.165 0.990 ;
        RECT 13.205 0.000 13.375 0.990 ;
        RECT 18.725 0.000 18.895 0.990 ;
        RECT 20.730 0.000 20.900 0.990 ;
        RECT 22.915 0.000 23.085 0.990 ;
      LAYER met1 ;
        RECT 0.000 -0.240 23.460 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 23.460 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 23.650 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 23.460 4.165 ;
        RECT 0.950 2.770 1.120 4.080 ;
        RECT 2.330 3.090 2.500 4.080 ;
        RECT 6.470 3.090 6.640 4.080 ;
        RECT 8.715 2.770 8.885 4.080 ;
        RECT 11.995 2.770 12.165 4.080 ;
        RECT 13.205 2.770 13.375 4.080 ;
        RECT 18.725 2.770 18.895 4.080 ;
        RECT 20.730 2.770 20.900 4.080 ;
        RECT 22.915 2.770 23.085 4.080 ;
      LAYER met1 ;
        RECT 0.000 3.840 23.460 4.320 ;
    END
  END VPWR
  PIN CARRY
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 22.225 0.340 22.395 1.010 ;
        RECT 22.225 2.750 22.395 3.760 ;
        RECT 22.225 0.340 22.395 3.760 ;
    END
  END CARRY
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.505 0.340 7.675 1.010 ;
        RECT 7.505 2.750 7.675 3.760 ;
        RECT 7.505 0.340 7.675 3.760 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 19.465 0.340 19.635 1.010 ;
        RECT 19.465 2.750 19.635 3.760 ;
        RECT 19.465 0.340 19.635 3.760 ;
    END
  END SUM
  OBS
      LAYER li1 ;
        RECT 0.175 0.340 0.345 1.010 ;
        RECT 0.175 2.750 0.345 3.760 ;
        RECT 0.175 0.340 0.345 3.760 ;
        RECT 1.470 0.365 1.640 0.695 ;
        RECT 1.470 3.070 1.640 3.740 ;
        RECT 1.470 0.365 1.640 3.740 ;
        RECT 3.020 0.365 3.190 0.695 ;
        RECT 3.020 3.070 3.190 3.740 ;
        RECT 3.020 0.365 3.190 3.740 ;
        RECT 3.710 0.365 3.880 0.695 ;
        RECT 3.710 3.070 3.880 3.740 ;
        RECT 3.710 0.365 3.880 3.740 ;
        RECT 4.400 0.365 4.570 0.695 ;
        RECT 4.400 3.070 4.570 3.740 ;
        RECT 4.400 0.365 4.570 3.740 ;
        RECT 5.090 0.365 5.260 0.695 ;
        RECT 5.090 3.070 5.260 3.740 ;
        RECT 5.090 0.365 5.260 3.740 ;
        RECT 5.780 0.365 5.950 0.695 ;
        RECT 5.780 3.070 5.950 3.740 ;
        RECT 5.780 0.365 5.950 3.740 ;
        RECT 8.025 0.340 8.195 1.010 ;
        RECT 8.025 2.750 8.195 3.760 ;
        RECT 8.025 0.340 8.195 3.760 ;
        RECT 9.405 0.365 9.575 0.695 ;
        RECT 9.405 3.070 9.575 3.740 ;
        RECT 9.405 0.365 9.575 3.740 ;
        RECT 10.095 0.365 10.265 0.695 ;
        RECT 10.095 3.070 10.265 3.740 ;
        RECT 10.095 0.365 10.265 3.740 ;
        RECT 10.785 0.365 10.955 0.695 ;
        RECT 10.785 3.070 10.955 3.740 ;
        RECT 10.785 0.365 10.955 3.740 ;
        RECT 11.305 0.340 11.475 1.010 ;
        RECT 11.305 2.750 11.475 3.760 ;
        RECT 11.305 0.340 11.475 3.760 ;
        RECT 12.685 0.340 12.855 1.010 ;
        RECT 12.685 2.750 12.855 3.760 ;
        RECT 12.685 0.340 12.855 3.760 ;
        RECT 13.895 0.365 14.065 0.695 ;
        RECT 13.895 3.070 14.065 3.740 ;
        RECT 13.895 0.365 14.065 3.740 ;
        RECT 14.585 0.365 14.755 0.695 ;
        RECT 14.585 3.070 14.755 3.740 ;
        RECT 14.585 0.365 14.755 3.740 ;
        RECT 15.275 0.365 15.445 0.695 ;
        RECT 15.275 3.070 15.445 3.740 ;
        RECT 15.275 0.365 15.445 3.740 ;
        RECT 15.965 0.365 16.135 0.695 ;
        RECT 15.965 3.070 16.135 3.740 ;
        RECT 15.965 0.365 16.135 3.740 ;
        RECT 16.655 0.365 16.825 0.695 ;
        RECT 16.655 3.070 16.825 3.740 ;
        RECT 16.655 0.365 16.825 3.740 ;
        RECT 17.345 0.365 17.515 0.695 ;
        RECT 17.345 3.070 17.515 3.740 ;
        RECT 17.345 0.365 17.515 3.740 ;
        RECT 18.035 0.365 18.205 0.695 ;
        RECT 18.035 3.070 18.205 3.740 ;
        RECT 18.035 0.365 18.205 3.740 ;
        RECT 19.985 0.340 20.155 1.010 ;
        RECT 19.985 2.750 20.155 3.760 ;
        RECT 19.985 0.340 20.155 3.760 ;
        RECT 21.650 0.340 21.820 1.010 ;
        RECT 21.650 2.750 21.820 3.760 ;
        RECT 21.650 0.340 21.820 3.760 ;
        RECT 14.240 1.195 14.410 1.525 ;
        RECT 14.240 1.195 14.410 1.615 ;
        RECT 4.745 2.215 4.915 2.545 ;
        RECT 4.745 2.215 4.915 3.655 ;
        RECT 5.435 1.195 5.605 1.525 ;
        RECT 5.435 1.195 5.605 3.655 ;
        RECT 8.370 2.215 8.540 2.545 ;
        RECT 8.370 2.215 8.540 3.655 ;
        RECT 10.440 2.215 10.610 2.545 ;
        RECT 10.440 2.215 10.610 3.655 ;
        RECT 4.745 1.195 4.915 1.525 ;
        RECT 4.745 1.105 4.915 1.525 ;
        RECT 10.440 1.195 10.610 1.525 ;
        RECT 10.440 1.105 10.610 1.525 ;
        RECT 9.750 2.215 9.920 2.545 ;
        RECT 9.750 1.105 9.920 2.545 ;
        RECT 12.340 1.705 12.510 2.035 ;
        RECT 12.340 1.705 12.510 2.035 ;
        RECT 15.620 1.195 15.790 1.525 ;
        RECT 15.620 1.195 15.790 1.955 ;
        RECT 17.000 1.195 17.170 1.525 ;
        RECT 17.000 1.195 17.170 1.955 ;
        RECT 15.620 2.215 15.790 2.545 ;
        RECT 15.620 2.215 15.790 2.635 ;
        RECT 16.310 1.195 16.480 1.525 ;
        RECT 16.310 1.195 16.480 2.635 ;
        RECT 17.000 2.215 17.170 2.545 ;
        RECT 17.000 2.215 17.170 2.635 ;
        RECT 17.690 1.195 17.860 1.525 ;
        RECT 17.690 1.195 17.860 2.635 ;
        RECT 3.365 1.195 3.535 1.525 ;
        RECT 3.365 1.195 3.535 1.615 ;
        RECT 22.570 1.195 22.740 1.525 ;
        RECT 22.570 1.105 22.740 1.525 ;
        RECT 13.550 1.195 13.720 1.525 ;
        RECT 13.550 0.765 13.720 1.525 ;
        RECT 9.060 2.215 9.230 2.545 ;
        RECT 9.060 2.215 9.230 2.975 ;
        RECT 18.380 2.215 18.550 2.545 ;
        RECT 18.380 2.215 18.550 3.315 ;
        RECT 2.675 2.215 2.845 2.545 ;
        RECT 2.675 2.215 2.845 2.975 ;
        RECT 19.070 1.195 19.240 1.525 ;
        RECT 19.070 0.425 19.240 1.525 ;
        RECT 6.815 2.215 6.985 2.545 ;
        RECT 6.815 2.215 6.985 2.975 ;
        RECT 11.650 2.215 11.820 2.545 ;
        RECT 11.650 2.215 11.820 2.635 ;
      LAYER met1 ;
        RECT 5.720 1.415 6.010 1.645 ;
        RECT 14.180 1.415 14.470 1.645 ;
        RECT 5.865 1.460 14.325 1.600 ;
        RECT 3.650 3.455 3.940 3.685 ;
        RECT 4.685 3.455 4.975 3.685 ;
        RECT 5.375 3.455 5.665 3.685 ;
        RECT 8.310 3.455 8.600 3.685 ;
        RECT 10.380 3.455 10.670 3.685 ;
        RECT 3.795 3.500 10.525 3.640 ;
        RECT 4.685 1.075 4.975 1.305 ;
        RECT 7.965 1.075 8.255 1.305 ;
        RECT 9.690 1.075 9.980 1.305 ;
        RECT 10.380 1.075 10.670 1.305 ;
        RECT 4.830 1.120 10.525 1.260 ;
        RECT 11.245 1.755 11.535 1.985 ;
        RECT 12.280 1.755 12.570 1.985 ;
        RECT 15.560 1.755 15.850 1.985 ;
        RECT 16.940 1.755 17.230 1.985 ;
        RECT 11.390 1.800 17.085 1.940 ;
        RECT 12.625 2.435 12.915 2.665 ;
        RECT 15.560 2.435 15.850 2.665 ;
        RECT 16.250 2.435 16.540 2.665 ;
        RECT 16.940 2.435 17.230 2.665 ;
        RECT 17.630 2.435 17.920 2.665 ;
        RECT 12.770 2.480 17.775 2.620 ;
        RECT 1.410 1.415 1.700 1.645 ;
        RECT 3.305 1.415 3.595 1.645 ;
        RECT 1.555 1.460 3.450 1.600 ;
        RECT 15.905 1.075 16.195 1.305 ;
        RECT 22.510 1.075 22.800 1.305 ;
        RECT 16.050 1.120 22.655 1.260 ;
        RECT 13.490 0.735 13.780 0.965 ;
        RECT 15.215 0.735 15.505 0.965 ;
        RECT 19.925 0.735 20.215 0.965 ;
        RECT 13.635 0.780 20.070 0.920 ;
        RECT 9.000 2.775 9.290 3.005 ;
        RECT 10.725 2.775 11.015 3.005 ;
        RECT 14.525 2.775 14.815 3.005 ;
        RECT 9.145 2.820 14.670 2.960 ;
        RECT 16.595 3.115 16.885 3.345 ;
        RECT 18.320 3.115 18.610 3.345 ;
        RECT 21.590 3.115 21.880 3.345 ;
        RECT 16.740 3.160 21.735 3.300 ;
        RECT 0.115 2.775 0.405 3.005 ;
        RECT 2.615 2.775 2.905 3.005 ;
        RECT 4.340 2.775 4.630 3.005 ;
        RECT 0.260 2.820 4.485 2.960 ;
        RECT 17.285 0.395 17.575 0.625 ;
        RECT 19.010 0.395 19.300 0.625 ;
        RECT 17.430 0.440 19.155 0.580 ;
        RECT 5.030 2.775 5.320 3.005 ;
        RECT 6.755 2.775 7.045 3.005 ;
        RECT 5.175 2.820 6.900 2.960 ;
        RECT 10.035 2.435 10.325 2.665 ;
        RECT 11.590 2.435 11.880 2.665 ;
        RECT 10.180 2.480 11.735 2.620 ;
  END
END fmx12t__cmp42_1

END LIBRARY
