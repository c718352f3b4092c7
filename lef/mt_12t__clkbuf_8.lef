# Written by magtrack.views.lef from the drawn cell; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mt_12t__clkbuf_8
  CLASS CORE ;
  FOREIGN mt_12t__clkbuf_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 4.080 ;
  SYMMETRY X Y R90 ;
  SITE mt12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.115 1.660 0.315 1.860 ;
        RECT 0.145 1.660 0.355 2.360 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 5.980 0.085 ;
        RECT 0.145 0.000 0.345 1.460 ;
        RECT 0.995 0.000 1.195 1.450 ;
        RECT 1.845 0.000 2.045 1.450 ;
        RECT 2.855 0.000 3.055 1.450 ;
        RECT 3.735 0.000 3.935 1.450 ;
        RECT 4.615 0.000 4.815 1.450 ;
        RECT 5.495 0.000 5.695 1.460 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.980 1.985 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.985 6.170 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 5.980 4.165 ;
        RECT 0.145 2.865 0.345 4.080 ;
        RECT 0.995 2.890 1.195 4.080 ;
        RECT 1.845 2.890 2.045 4.080 ;
        RECT 2.855 2.890 3.055 4.080 ;
        RECT 3.735 2.890 3.935 4.080 ;
        RECT 4.615 2.890 4.815 4.080 ;
        RECT 5.495 2.865 5.695 4.080 ;
      LAYER met1 ;
        RECT 0.000 3.840 5.980 4.320 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.790 2.645 3.200 ;
        RECT 2.445 1.620 2.645 1.820 ;
        RECT 2.475 1.650 5.185 1.850 ;
        RECT 3.295 0.790 3.495 3.200 ;
        RECT 4.175 0.790 4.375 3.200 ;
        RECT 5.015 0.790 5.255 3.200 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.595 0.790 0.795 3.200 ;
      RECT 0.625 1.650 1.985 1.850 ;
      RECT 1.415 0.790 1.615 3.200 ;
      RECT 1.815 1.660 2.245 2.360 ;
  END
END mt_12t__clkbuf_8

END LIBRARY
