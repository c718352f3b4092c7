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
        RECT 0.545 1.210 0.745 2.020 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.995 1.660 1.195 2.475 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.885 1.660 7.085 2.490 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.555 0.790 4.725 3.430 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.635 0.330 8.805 3.025 ;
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
      RECT 0.145 0.325 0.345 3.640 ;
      RECT 0.665 0.000 0.865 1.010 ;
      RECT 0.665 2.675 0.865 4.080 ;
      RECT 1.365 0.325 1.895 3.010 ;
      RECT 2.085 0.315 2.255 2.475 ;
      RECT 2.085 2.675 2.255 3.375 ;
      RECT 2.425 1.660 2.595 3.640 ;
      RECT 2.765 0.340 2.935 3.010 ;
      RECT 3.105 1.210 3.275 3.635 ;
      RECT 3.135 0.310 3.375 1.010 ;
      RECT 3.445 1.945 3.645 3.035 ;
      RECT 3.845 3.095 4.215 3.795 ;
      RECT 3.875 0.765 4.045 2.490 ;
      RECT 4.215 1.660 4.385 2.895 ;
      RECT 4.895 1.660 5.065 3.635 ;
      RECT 4.925 0.760 5.455 1.460 ;
      RECT 5.235 1.960 5.435 3.455 ;
      RECT 5.725 0.315 5.925 3.635 ;
      RECT 6.095 1.200 6.625 2.895 ;
      RECT 6.215 0.000 6.415 1.000 ;
      RECT 6.215 3.095 6.415 4.080 ;
      RECT 7.255 0.315 7.785 3.430 ;
      RECT 7.955 1.960 8.125 3.050 ;
      RECT 8.010 0.300 8.210 1.000 ;
      RECT 8.295 1.200 8.465 2.020 ;
      RECT 8.975 1.660 9.145 3.635 ;
      RECT 9.315 0.305 9.515 2.490 ;
      RECT 9.315 2.690 9.515 3.390 ;
    LAYER met1 ;
      RECT 0.100 3.080 2.670 3.670 ;
      RECT 0.500 1.180 5.530 1.770 ;
      RECT 0.950 1.910 3.675 2.510 ;
      RECT 1.290 2.680 2.330 2.910 ;
      RECT 1.650 0.410 3.380 1.010 ;
      RECT 2.690 2.695 6.700 2.935 ;
      RECT 3.030 3.075 4.090 3.665 ;
      RECT 3.815 1.930 9.560 2.525 ;
      RECT 4.820 3.075 9.220 3.665 ;
      RECT 6.380 1.170 8.540 1.760 ;
      RECT 7.180 2.665 9.560 2.905 ;
      RECT 7.540 0.410 8.255 1.000 ;
  END
END mt_12t__fa_gdi_1

END LIBRARY
