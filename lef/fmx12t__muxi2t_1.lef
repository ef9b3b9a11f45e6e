# Written by make core (cells/muxi2t/layout.py); do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fmx12t__muxi2t_1
  CLASS CORE ;
  FOREIGN fmx12t__muxi2t_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unit12t ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.705 1.695 2.035 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.210 1.705 2.380 2.035 ;
        RECT 2.295 1.785 2.615 1.955 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.195 0.775 1.615 ;
        RECT 2.690 1.195 2.860 1.525 ;
        RECT 0.690 1.275 1.485 1.445 ;
        RECT 1.315 0.255 1.485 1.445 ;
        RECT 2.390 0.255 2.560 1.445 ;
        RECT 1.315 0.255 2.560 0.425 ;
        RECT 2.390 1.195 2.775 1.445 ;
    END
  END S
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 3.220 0.085 ;
        RECT 0.835 0.000 1.005 0.890 ;
        RECT 2.800 0.000 2.970 0.990 ;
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
        RECT 0.835 3.090 1.005 4.080 ;
        RECT 2.800 2.770 2.970 4.080 ;
      LAYER met1 ;
        RECT 0.000 3.840 3.220 4.320 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.865 0.680 2.035 1.010 ;
        RECT 1.865 2.750 2.035 3.420 ;
        RECT 1.865 0.680 2.035 3.420 ;
        RECT 1.950 1.105 2.155 1.275 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.260 0.410 0.430 0.740 ;
        RECT 0.260 3.070 0.430 3.740 ;
        RECT 0.260 0.410 0.430 3.740 ;
        RECT 1.045 1.735 1.215 2.380 ;
        RECT 2.690 2.215 2.860 2.545 ;
        RECT 0.345 2.295 1.485 2.465 ;
        RECT 1.315 2.295 1.485 3.825 ;
        RECT 2.390 2.295 2.560 3.825 ;
        RECT 1.315 3.655 2.560 3.825 ;
        RECT 2.390 2.295 2.775 2.545 ;
  END
END fmx12t__muxi2t_1

END LIBRARY
