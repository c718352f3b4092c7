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
        RECT 0.265 1.660 0.465 2.020 ;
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
        RECT 2.635 1.395 5.345 1.595 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 6.440 0.085 ;
      RECT 0.000 3.995 6.440 4.165 ;
      RECT 0.185 0.000 0.385 1.220 ;
      RECT 0.185 2.865 0.385 4.080 ;
      RECT 0.665 1.215 0.865 2.520 ;
      RECT 0.695 1.660 2.405 2.020 ;
      RECT 1.075 0.000 1.275 1.195 ;
      RECT 1.075 2.890 1.275 4.080 ;
      RECT 1.515 1.215 1.715 2.520 ;
      RECT 1.915 1.630 2.115 1.830 ;
      RECT 1.955 0.000 2.155 1.195 ;
      RECT 1.955 2.890 2.155 4.080 ;
      RECT 2.605 1.215 2.805 2.520 ;
      RECT 3.015 0.000 3.215 1.195 ;
      RECT 3.015 2.890 3.215 4.080 ;
      RECT 3.455 1.215 3.655 2.520 ;
      RECT 3.895 0.000 4.095 1.195 ;
      RECT 3.895 2.890 4.095 4.080 ;
      RECT 4.335 1.215 4.535 2.520 ;
      RECT 4.775 0.000 4.975 1.195 ;
      RECT 4.775 2.890 4.975 4.080 ;
      RECT 5.175 1.215 5.415 2.520 ;
      RECT 5.655 0.000 5.855 1.220 ;
      RECT 5.655 2.865 5.855 4.080 ;
  END
END mt_12t__clkbuf_8

END LIBRARY
