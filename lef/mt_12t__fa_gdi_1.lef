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
        RECT 0.545 0.410 0.745 0.610 ;
        RECT 0.545 0.440 0.775 2.360 ;
        RECT 0.545 0.810 0.745 1.010 ;
        RECT 0.545 1.210 0.745 1.410 ;
        RECT 3.535 0.440 3.705 2.925 ;
        RECT 4.005 2.400 4.415 3.225 ;
        RECT 5.445 0.440 5.685 1.415 ;
      LAYER met1 ;
        RECT 0.530 0.410 5.690 1.005 ;
        RECT 3.460 2.365 4.250 2.965 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.005 1.230 1.205 1.430 ;
        RECT 1.035 1.230 1.235 3.670 ;
        RECT 2.135 0.850 2.335 1.740 ;
        RECT 3.565 3.125 3.765 3.325 ;
        RECT 3.565 3.125 3.805 3.795 ;
      LAYER met1 ;
        RECT 0.990 1.175 2.380 1.795 ;
        RECT 0.990 3.105 3.810 3.700 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.365 0.720 4.565 2.145 ;
        RECT 5.725 3.080 5.925 3.280 ;
        RECT 5.755 1.615 5.955 3.250 ;
        RECT 7.045 1.615 7.265 2.360 ;
        RECT 7.925 0.310 8.125 2.145 ;
        RECT 9.285 2.560 9.485 2.760 ;
        RECT 9.285 2.960 9.485 3.160 ;
        RECT 9.315 1.615 9.515 3.440 ;
      LAYER met1 ;
        RECT 4.320 1.580 9.560 2.180 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.045 2.560 5.245 2.760 ;
        RECT 5.075 0.745 5.245 3.250 ;
        RECT 5.075 3.080 5.375 3.315 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.425 3.115 8.805 3.315 ;
        RECT 8.635 0.335 8.805 3.415 ;
        RECT 8.635 2.560 8.835 2.760 ;
    END
  END SUM
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 9.660 0.085 ;
        RECT 0.975 0.000 1.175 1.030 ;
        RECT 6.985 0.000 7.185 1.415 ;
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
      LAYER li1 ;
        RECT 0.000 3.995 9.660 4.165 ;
        RECT 0.635 2.890 0.835 4.080 ;
        RECT 6.735 2.890 6.935 4.080 ;
      LAYER met1 ;
        RECT 0.000 3.840 9.660 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.145 0.345 0.345 3.225 ;
      RECT 1.405 0.345 1.935 3.225 ;
      RECT 2.125 1.995 2.655 3.470 ;
      RECT 2.825 1.660 2.995 2.930 ;
      RECT 3.195 0.875 3.365 3.445 ;
      RECT 3.195 1.205 3.365 1.735 ;
      RECT 3.875 0.850 4.075 1.550 ;
      RECT 3.905 1.380 4.105 2.135 ;
      RECT 4.735 1.205 4.905 2.360 ;
      RECT 5.415 1.660 5.585 2.880 ;
      RECT 6.245 0.730 6.445 3.225 ;
      RECT 6.615 0.805 6.785 1.785 ;
      RECT 6.615 1.615 6.815 2.360 ;
      RECT 7.435 0.440 7.725 3.640 ;
      RECT 7.950 3.080 8.205 3.780 ;
      RECT 8.295 1.660 8.465 2.880 ;
      RECT 8.975 1.205 9.505 1.405 ;
      RECT 8.975 1.235 9.145 2.360 ;
      RECT 9.005 0.305 9.245 1.005 ;
    LAYER met1 ;
      RECT 0.100 2.365 3.070 2.965 ;
      RECT 1.330 1.965 3.710 2.195 ;
      RECT 3.160 1.145 3.400 1.795 ;
      RECT 3.260 1.175 7.130 1.405 ;
      RECT 3.570 1.545 4.110 2.195 ;
      RECT 5.340 2.320 8.540 2.910 ;
      RECT 6.580 0.730 6.820 1.410 ;
      RECT 6.990 1.175 9.565 1.410 ;
      RECT 7.480 0.410 9.250 1.005 ;
      RECT 7.480 3.080 8.195 3.670 ;
  END
END mt_12t__fa_gdi_1

END LIBRARY
