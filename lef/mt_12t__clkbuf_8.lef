# Written by magtrack.views.lef from the drawn cell; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mt_12t__clkbuf_8
  CLASS CORE ;
  FOREIGN mt_12t__clkbuf_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 4.080 ;
  SYMMETRY X Y R90 ;
  SITE mt12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 1.660 0.685 2.020 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.440 1.985 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.985 6.630 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 6.440 4.320 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.155 1.650 5.765 1.850 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 6.440 0.085 ;
      RECT 0.000 3.995 6.440 4.165 ;
      RECT 0.405 0.000 0.605 1.460 ;
      RECT 0.405 2.525 0.605 4.080 ;
      RECT 0.885 0.790 1.085 2.860 ;
      RECT 0.915 1.660 2.925 2.020 ;
      RECT 1.295 0.000 1.495 1.450 ;
      RECT 1.295 2.550 1.495 4.080 ;
      RECT 1.715 0.790 1.915 2.860 ;
      RECT 2.115 1.650 2.315 1.850 ;
      RECT 2.145 0.000 2.345 1.450 ;
      RECT 2.145 2.550 2.345 4.080 ;
      RECT 3.125 0.790 3.325 2.860 ;
      RECT 3.525 0.000 3.725 1.450 ;
      RECT 3.525 2.550 3.725 4.080 ;
      RECT 3.935 0.790 4.135 2.860 ;
      RECT 4.355 0.000 4.555 1.450 ;
      RECT 4.355 2.550 4.555 4.080 ;
      RECT 4.775 0.790 4.975 2.860 ;
      RECT 5.195 0.000 5.395 1.450 ;
      RECT 5.195 2.550 5.395 4.080 ;
      RECT 5.595 0.790 5.815 2.860 ;
      RECT 6.035 0.000 6.235 1.460 ;
      RECT 6.035 2.525 6.235 4.080 ;
  END
END mt_12t__clkbuf_8

END LIBRARY
