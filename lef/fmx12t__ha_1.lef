# Written by make core (cells/ha/layout.py); do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fmx12t__ha_1
  CLASS CORE ;
  FOREIGN fmx12t__ha_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.740 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unit12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.705 3.535 2.035 ;
        RECT 3.365 1.705 3.535 2.035 ;
        RECT 4.745 1.195 4.915 1.525 ;
        RECT 4.745 1.195 4.915 1.955 ;
        RECT 4.055 2.215 4.225 2.545 ;
        RECT 4.055 1.785 4.225 2.545 ;
        RECT 6.125 1.195 6.295 1.525 ;
        RECT 6.125 1.195 6.295 1.955 ;
        RECT 5.435 2.215 5.605 2.545 ;
        RECT 5.435 1.785 5.605 2.545 ;
      LAYER met1 ;
        RECT 3.305 1.755 3.595 1.985 ;
        RECT 3.995 1.755 4.285 1.985 ;
        RECT 4.685 1.755 4.975 1.985 ;
        RECT 5.375 1.755 5.665 1.985 ;
        RECT 6.065 1.755 6.355 1.985 ;
        RECT 3.450 1.800 6.210 1.940 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.705 2.155 2.035 ;
        RECT 1.985 1.705 2.155 2.035 ;
        RECT 2.675 1.705 2.845 2.035 ;
        RECT 2.675 1.705 2.845 2.035 ;
      LAYER met1 ;
        RECT 1.925 1.755 2.215 1.985 ;
        RECT 2.615 1.755 2.905 1.985 ;
        RECT 2.070 1.800 2.760 1.940 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 8.740 0.085 ;
        RECT 1.295 0.000 1.465 0.990 ;
        RECT 3.020 0.000 3.190 0.990 ;
        RECT 7.160 0.000 7.330 0.990 ;
      LAYER met1 ;
        RECT 0.000 -0.240 8.740 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.740 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 8.930 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 8.740 4.165 ;
        RECT 1.295 2.770 1.465 4.080 ;
        RECT 3.020 2.770 3.190 4.080 ;
        RECT 7.160 2.770 7.330 4.080 ;
      LAYER met1 ;
        RECT 0.000 3.840 8.740 4.320 ;
    END
  END VPWR
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.340 0.775 1.010 ;
        RECT 0.605 2.750 0.775 3.760 ;
        RECT 0.605 0.340 0.775 3.760 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.965 0.340 8.135 1.010 ;
        RECT 7.965 2.750 8.135 3.760 ;
        RECT 7.965 0.340 8.135 3.760 ;
    END
  END SUM
  OBS
      LAYER li1 ;
        RECT 2.330 0.340 2.500 1.010 ;
        RECT 2.330 2.750 2.500 3.760 ;
        RECT 2.330 0.340 2.500 3.760 ;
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
        RECT 6.470 0.365 6.640 0.695 ;
        RECT 6.470 3.070 6.640 3.740 ;
        RECT 6.470 0.365 6.640 3.740 ;
        RECT 4.745 2.215 4.915 2.545 ;
        RECT 4.745 2.215 4.915 2.635 ;
        RECT 6.125 2.215 6.295 2.545 ;
        RECT 6.125 2.215 6.295 2.635 ;
        RECT 6.815 1.195 6.985 1.525 ;
        RECT 6.815 1.105 6.985 1.525 ;
        RECT 0.950 1.195 1.120 1.525 ;
        RECT 0.950 0.765 1.120 1.525 ;
        RECT 7.505 1.195 7.675 1.525 ;
        RECT 7.505 0.765 7.675 1.525 ;
      LAYER met1 ;
        RECT 3.650 2.435 3.940 2.665 ;
        RECT 4.685 2.435 4.975 2.665 ;
        RECT 6.065 2.435 6.355 2.665 ;
        RECT 3.795 2.480 6.210 2.620 ;
        RECT 2.270 1.075 2.560 1.305 ;
        RECT 5.030 1.075 5.320 1.305 ;
        RECT 6.755 1.075 7.045 1.305 ;
        RECT 2.415 1.120 6.900 1.260 ;
        RECT 0.890 0.735 1.180 0.965 ;
        RECT 4.340 0.735 4.630 0.965 ;
        RECT 1.035 0.780 4.485 0.920 ;
        RECT 5.720 0.735 6.010 0.965 ;
        RECT 7.445 0.735 7.735 0.965 ;
        RECT 5.865 0.780 7.590 0.920 ;
  END
END fmx12t__ha_1

END LIBRARY
