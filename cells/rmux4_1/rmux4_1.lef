# rmux4_1: written by iris_weave.views.lef from build/gds/rmux4_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE iris_weave_dbl
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.460 BY 5.440 ;
END iris_weave_dbl

MACRO rmux4_1
  CLASS CORE ;
  FOREIGN rmux4_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 5.440 ;
  SYMMETRY X Y ;
  SITE iris_weave_dbl ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.825 0.300 1.995 2.310 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.385 0.300 0.555 2.310 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.985 0.300 4.155 2.310 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.545 0.300 2.715 2.310 ;
    END
  END A3
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.745 0.410 0.915 1.095 ;
        RECT 2.905 0.410 3.075 1.095 ;
        RECT 5.065 0.410 5.235 1.875 ;
        RECT 1.465 1.265 1.635 1.875 ;
        RECT 3.625 1.265 3.795 1.875 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.745 3.565 0.915 5.030 ;
        RECT 2.185 3.565 2.355 4.175 ;
        RECT 2.905 4.345 3.075 5.030 ;
    END
  END S1
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.985 3.130 4.155 5.140 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
        RECT 0.000 5.200 5.980 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 2.905 -0.085 3.075 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 6.170 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.980 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.980 0.085 ;
      RECT 4.705 0.085 4.875 0.630 ;
      RECT 1.105 0.300 1.275 2.310 ;
      RECT 3.265 0.300 3.435 5.140 ;
      RECT 5.425 0.300 5.595 2.310 ;
      RECT 1.465 0.765 1.635 1.095 ;
      RECT 3.625 0.765 3.795 1.095 ;
      RECT 2.185 0.845 2.355 1.445 ;
      RECT 0.745 1.265 0.915 1.875 ;
      RECT 2.905 1.265 3.075 1.875 ;
      RECT 4.705 1.980 4.875 2.635 ;
      RECT 0.745 2.140 0.915 3.300 ;
      RECT 0.000 2.635 0.575 2.805 ;
      RECT 1.085 2.635 3.095 2.805 ;
      RECT 3.605 2.635 5.980 2.805 ;
      RECT 1.105 2.805 1.275 3.460 ;
      RECT 4.705 2.805 4.875 3.460 ;
      RECT 0.385 3.130 0.555 5.140 ;
      RECT 1.825 3.130 1.995 5.140 ;
      RECT 2.545 3.130 2.715 5.140 ;
      RECT 5.425 3.130 5.595 5.140 ;
      RECT 2.905 3.565 3.075 4.175 ;
      RECT 5.065 3.565 5.235 4.595 ;
      RECT 3.625 3.995 3.795 4.595 ;
      RECT 4.345 3.995 4.515 4.595 ;
      RECT 2.185 4.345 2.355 4.675 ;
      RECT 1.105 4.810 1.275 5.355 ;
      RECT 4.705 4.810 4.875 5.355 ;
      RECT 0.000 5.355 5.980 5.525 ;
    LAYER met1 ;
      RECT 0.685 0.380 5.295 0.610 ;
      RECT 1.405 0.815 5.655 1.045 ;
      RECT 0.685 1.245 3.135 1.475 ;
      RECT 3.565 1.245 5.295 1.475 ;
      RECT 1.405 1.675 3.855 1.905 ;
      RECT 0.685 2.110 1.335 2.340 ;
      RECT 0.685 3.100 2.055 3.330 ;
      RECT 2.485 3.535 5.295 3.765 ;
      RECT 0.685 3.965 2.415 4.195 ;
      RECT 2.845 3.965 3.855 4.195 ;
      RECT 4.285 3.965 5.655 4.195 ;
      RECT 0.325 4.395 3.855 4.625 ;
      RECT 0.685 4.830 3.135 5.060 ;
  END
END rmux4_1

END LIBRARY
