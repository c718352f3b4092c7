# Written by magtrack.views.lef from the drawn cell; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mt_12t__fa_gdi_1
  CLASS CORE ;
  FOREIGN mt_12t__fa_gdi_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.660 BY 4.080 ;
  SYMMETRY X Y R90 ;
  SITE mt12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.585 1.420 0.785 2.020 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.075 1.660 1.275 2.020 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.915 1.660 7.115 2.020 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.735 1.215 4.905 2.520 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.575 1.215 8.745 2.520 ;
    END
  END SUM
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 9.660 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.660 1.985 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.985 9.850 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 9.660 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 9.660 0.085 ;
      RECT 0.000 3.995 9.660 4.165 ;
      RECT 0.185 1.190 0.385 2.820 ;
      RECT 0.705 0.000 0.905 1.195 ;
      RECT 0.705 2.890 0.905 4.080 ;
      RECT 1.475 0.880 1.800 2.545 ;
      RECT 2.025 1.190 2.225 2.000 ;
      RECT 2.025 2.200 2.225 2.560 ;
      RECT 2.425 1.660 2.595 2.820 ;
      RECT 2.795 1.215 2.965 2.520 ;
      RECT 3.165 0.860 3.405 1.220 ;
      RECT 3.165 1.420 3.335 2.820 ;
      RECT 3.535 1.830 3.735 2.545 ;
      RECT 3.935 2.610 4.305 2.970 ;
      RECT 3.965 1.190 4.165 2.000 ;
      RECT 4.365 1.660 4.535 2.410 ;
      RECT 5.105 1.100 5.345 1.460 ;
      RECT 5.105 1.660 5.275 2.820 ;
      RECT 5.475 1.830 5.675 2.545 ;
      RECT 6.025 1.190 6.225 2.820 ;
      RECT 6.425 1.420 6.625 2.410 ;
      RECT 6.545 0.000 6.745 1.195 ;
      RECT 6.545 2.890 6.745 4.080 ;
      RECT 7.315 1.010 7.605 2.545 ;
      RECT 7.805 1.830 8.005 2.545 ;
      RECT 7.830 0.860 8.085 1.220 ;
      RECT 8.205 1.420 8.375 2.020 ;
      RECT 8.945 1.660 9.115 2.820 ;
      RECT 9.315 1.190 9.515 2.000 ;
      RECT 9.315 2.200 9.515 2.560 ;
    LAYER met1 ;
      RECT 0.140 2.615 2.670 2.855 ;
      RECT 0.540 1.255 5.350 1.625 ;
      RECT 1.030 1.795 3.765 2.035 ;
      RECT 1.555 0.845 3.410 1.085 ;
      RECT 1.555 2.205 2.270 2.445 ;
      RECT 2.720 2.205 6.670 2.445 ;
      RECT 3.090 2.615 4.180 2.855 ;
      RECT 3.935 1.795 9.560 2.035 ;
      RECT 5.030 2.615 9.190 2.855 ;
      RECT 6.380 1.385 8.450 1.625 ;
      RECT 7.360 0.975 8.075 1.215 ;
      RECT 7.360 2.205 9.560 2.445 ;
  END
END mt_12t__fa_gdi_1

END LIBRARY
