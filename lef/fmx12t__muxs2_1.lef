# Written by make core (cells/muxs2/layout.py); do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fmx12t__muxs2_1
  CLASS CORE ;
  FOREIGN fmx12t__muxs2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unit12t ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.515 1.615 0.845 1.785 ;
        RECT 5.740 1.275 6.070 1.445 ;
        RECT 0.515 1.615 5.990 1.785 ;
        RECT 5.665 1.275 5.990 1.785 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.705 2.295 4.035 2.465 ;
        RECT 3.825 2.380 3.995 2.635 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.120 1.275 2.450 1.445 ;
        RECT 4.880 1.275 5.210 1.445 ;
        RECT 2.120 1.275 5.210 1.445 ;
        RECT 4.285 1.105 4.455 1.360 ;
    END
  END S
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.690 1.955 2.020 2.125 ;
        RECT 5.310 1.955 5.640 2.125 ;
        RECT 1.690 1.955 5.640 2.125 ;
        RECT 4.745 2.040 4.915 2.295 ;
    END
  END S_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 6.440 0.085 ;
        RECT 0.865 0.000 1.035 0.610 ;
        RECT 4.055 0.000 4.225 0.610 ;
        RECT 2.845 0.000 3.015 0.990 ;
        RECT 6.035 0.000 6.205 0.990 ;
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.440 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 6.630 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 6.440 4.165 ;
        RECT 0.605 3.190 0.775 4.080 ;
        RECT 3.795 3.190 3.965 4.080 ;
        RECT 2.415 3.090 2.585 4.080 ;
        RECT 4.745 3.090 4.915 4.080 ;
      LAYER met1 ;
        RECT 0.000 3.840 6.440 4.320 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.555 3.070 1.725 3.740 ;
        RECT 1.985 0.340 2.155 1.010 ;
        RECT 1.985 0.765 2.155 0.935 ;
      LAYER met1 ;
        RECT 1.955 0.705 2.185 0.995 ;
        RECT 1.525 3.260 1.755 3.550 ;
        RECT 2.000 0.850 2.140 3.520 ;
        RECT 1.640 3.290 2.140 3.520 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.605 3.070 5.775 3.740 ;
        RECT 5.175 0.340 5.345 1.010 ;
        RECT 5.175 0.765 5.375 0.935 ;
      LAYER met1 ;
        RECT 5.145 0.705 5.375 0.995 ;
        RECT 5.575 3.260 5.805 3.550 ;
        RECT 5.190 0.850 5.330 3.520 ;
        RECT 5.190 3.290 5.690 3.520 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 1.125 2.750 1.295 3.760 ;
        RECT 1.985 2.750 2.155 3.760 ;
        RECT 2.845 2.750 3.015 3.760 ;
        RECT 1.125 2.730 3.015 2.900 ;
        RECT 4.315 2.750 4.485 3.760 ;
        RECT 5.175 2.750 5.345 3.760 ;
        RECT 6.035 2.750 6.205 3.760 ;
        RECT 4.315 2.730 6.205 2.900 ;
        RECT 0.175 0.300 0.345 0.630 ;
        RECT 0.175 3.340 0.345 3.670 ;
        RECT 0.175 0.300 0.345 3.670 ;
        RECT 3.365 0.300 3.535 0.630 ;
        RECT 3.365 2.380 3.535 3.670 ;
        RECT 1.260 1.275 1.590 1.445 ;
        RECT 2.550 2.295 2.880 2.465 ;
        RECT 0.175 1.275 1.590 1.445 ;
        RECT 2.550 2.295 3.535 2.465 ;
      LAYER met1 ;
        RECT 3.335 0.380 3.565 0.670 ;
        RECT 3.335 2.235 3.565 2.525 ;
        RECT 3.380 0.525 3.520 2.380 ;
  END
END fmx12t__muxs2_1

END LIBRARY
