# saff_1: written by iris_weave.views.lef from build/gds/saff_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE iris_weave_dbl
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.460 BY 5.440 ;
END iris_weave_dbl

MACRO saff_1
  CLASS CORE ;
  FOREIGN saff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 5.440 ;
  SYMMETRY X Y ;
  SITE iris_weave_dbl ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 5.755 0.765 5.925 2.310 ;
        RECT 3.595 1.265 3.765 2.310 ;
        RECT 4.315 1.265 4.485 2.310 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.475 0.410 6.645 1.445 ;
        RECT 4.315 0.765 4.485 1.095 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.515 3.130 2.685 5.140 ;
        RECT 3.955 3.130 4.125 4.165 ;
        RECT 0.715 3.995 0.885 4.595 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.360 0.240 ;
        RECT 0.000 5.200 7.360 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 3.595 -0.085 3.765 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 7.550 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 7.360 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 7.360 0.085 ;
      RECT 6.115 0.085 6.285 0.630 ;
      RECT 0.355 0.300 0.525 2.310 ;
      RECT 1.075 0.300 1.245 1.445 ;
      RECT 1.795 0.300 1.965 0.630 ;
      RECT 2.515 0.300 2.685 2.310 ;
      RECT 3.235 0.300 3.405 0.630 ;
      RECT 3.955 0.300 4.125 0.630 ;
      RECT 4.675 0.300 4.845 1.445 ;
      RECT 5.395 0.300 5.565 0.630 ;
      RECT 6.835 0.300 7.005 3.735 ;
      RECT 1.435 0.765 1.605 2.635 ;
      RECT 3.595 0.765 3.765 1.095 ;
      RECT 0.715 0.845 0.885 3.735 ;
      RECT 2.155 0.845 2.325 4.595 ;
      RECT 2.875 0.845 3.045 3.735 ;
      RECT 3.235 1.705 3.405 2.310 ;
      RECT 4.675 1.705 4.845 4.595 ;
      RECT 1.075 1.980 1.245 2.635 ;
      RECT 1.795 1.980 1.965 2.635 ;
      RECT 3.955 1.980 4.125 2.635 ;
      RECT 6.115 1.980 6.285 2.635 ;
      RECT 0.000 2.635 0.545 2.805 ;
      RECT 1.055 2.635 1.985 2.805 ;
      RECT 3.215 2.635 4.505 2.805 ;
      RECT 5.015 2.635 6.665 2.805 ;
      RECT 1.075 2.805 1.245 3.460 ;
      RECT 3.235 2.805 3.405 3.460 ;
      RECT 0.355 3.130 0.525 3.735 ;
      RECT 1.795 3.130 1.965 5.140 ;
      RECT 3.595 3.130 3.765 4.595 ;
      RECT 1.435 3.565 1.605 4.595 ;
      RECT 2.875 3.995 3.045 4.595 ;
      RECT 0.355 4.810 0.525 5.355 ;
      RECT 1.075 4.810 1.245 5.140 ;
      RECT 3.235 4.810 3.405 5.140 ;
      RECT 3.955 4.810 4.125 5.355 ;
      RECT 0.000 5.355 7.360 5.525 ;
    LAYER met1 ;
      RECT 1.735 0.380 3.465 0.610 ;
      RECT 3.895 0.380 5.625 0.610 ;
      RECT 0.295 0.815 2.385 1.045 ;
      RECT 2.815 0.815 3.825 1.045 ;
      RECT 4.255 0.815 6.705 1.045 ;
      RECT 1.015 1.245 4.905 1.475 ;
      RECT 0.655 1.675 3.465 1.905 ;
      RECT 3.535 2.110 5.985 2.340 ;
      RECT 0.295 3.100 3.825 3.330 ;
      RECT 0.655 3.535 1.665 3.765 ;
      RECT 2.815 3.535 7.065 3.765 ;
      RECT 0.655 3.965 4.185 4.195 ;
      RECT 2.095 4.395 4.905 4.625 ;
  END
END saff_1

END LIBRARY
