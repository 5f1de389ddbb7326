# sdynff_1: written by iris_weave.views.lef from build/gds/sdynff_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE iris_weave_dbl
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.460 BY 5.440 ;
END iris_weave_dbl

MACRO sdynff_1
  CLASS CORE ;
  FOREIGN sdynff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.200 BY 5.440 ;
  SYMMETRY X Y ;
  SITE iris_weave_dbl ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 8.475 3.565 8.645 4.595 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.595 4.345 5.765 5.030 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.675 0.300 6.845 2.310 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 9.200 0.240 ;
        RECT 0.000 5.200 9.200 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 4.515 -0.085 4.685 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 9.390 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 9.200 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 9.200 0.085 ;
      RECT 0.915 0.085 1.085 0.630 ;
      RECT 3.075 0.085 3.245 0.630 ;
      RECT 5.955 0.085 6.125 0.630 ;
      RECT 8.115 0.085 8.285 0.630 ;
      RECT 0.195 0.300 0.365 2.310 ;
      RECT 1.635 0.300 1.805 2.310 ;
      RECT 2.355 0.300 2.525 2.310 ;
      RECT 3.795 0.300 3.965 0.630 ;
      RECT 4.515 0.300 4.685 2.310 ;
      RECT 5.235 0.300 5.405 0.630 ;
      RECT 7.395 0.300 7.565 2.310 ;
      RECT 8.835 0.300 9.005 2.310 ;
      RECT 0.555 0.410 0.725 1.445 ;
      RECT 3.435 0.765 3.605 1.095 ;
      RECT 4.875 0.765 5.045 1.095 ;
      RECT 5.595 0.765 5.765 2.310 ;
      RECT 1.275 0.845 1.445 1.445 ;
      RECT 1.995 0.845 2.165 4.165 ;
      RECT 2.715 0.845 2.885 1.875 ;
      RECT 4.155 0.845 4.325 1.445 ;
      RECT 6.315 0.845 6.485 1.445 ;
      RECT 7.755 0.845 7.925 3.735 ;
      RECT 8.475 0.845 8.645 1.445 ;
      RECT 3.435 1.265 3.605 4.675 ;
      RECT 4.875 1.265 5.045 2.310 ;
      RECT 1.275 1.705 1.445 4.595 ;
      RECT 0.915 1.980 1.085 2.635 ;
      RECT 3.075 1.980 3.245 2.635 ;
      RECT 5.235 1.980 5.405 2.635 ;
      RECT 5.955 1.980 6.125 2.635 ;
      RECT 8.115 1.980 8.285 2.635 ;
      RECT 3.795 2.090 3.965 2.420 ;
      RECT 0.000 2.635 1.105 2.805 ;
      RECT 2.335 2.635 3.265 2.805 ;
      RECT 3.775 2.635 7.585 2.805 ;
      RECT 8.095 2.635 9.200 2.805 ;
      RECT 0.915 2.805 1.085 3.460 ;
      RECT 3.075 2.805 3.245 3.460 ;
      RECT 4.515 2.805 4.685 3.460 ;
      RECT 6.675 2.805 6.845 3.460 ;
      RECT 8.115 2.805 8.285 3.460 ;
      RECT 5.955 3.020 6.125 3.350 ;
      RECT 0.195 3.130 0.365 5.140 ;
      RECT 1.635 3.130 1.805 4.595 ;
      RECT 2.355 3.130 2.525 5.140 ;
      RECT 4.155 3.130 4.325 5.030 ;
      RECT 5.235 3.130 5.405 4.165 ;
      RECT 5.595 3.130 5.765 4.175 ;
      RECT 6.315 3.130 6.485 4.175 ;
      RECT 7.395 3.130 7.565 5.140 ;
      RECT 8.835 3.130 9.005 5.140 ;
      RECT 4.875 3.565 5.045 4.595 ;
      RECT 0.555 3.995 0.725 4.595 ;
      RECT 2.715 3.995 2.885 4.595 ;
      RECT 4.515 3.995 4.685 5.140 ;
      RECT 7.035 3.995 7.205 4.595 ;
      RECT 7.755 3.995 7.925 4.595 ;
      RECT 6.315 4.345 6.485 4.675 ;
      RECT 0.915 4.810 1.085 5.140 ;
      RECT 1.635 4.810 1.805 5.355 ;
      RECT 3.075 4.810 3.245 5.355 ;
      RECT 3.795 4.810 3.965 5.140 ;
      RECT 5.235 4.810 5.405 5.140 ;
      RECT 5.955 4.810 6.125 5.140 ;
      RECT 6.675 4.810 6.845 5.355 ;
      RECT 8.115 4.810 8.285 5.355 ;
      RECT 0.000 5.355 9.200 5.525 ;
    LAYER met1 ;
      RECT 0.495 0.380 9.065 0.610 ;
      RECT 0.135 0.815 1.505 1.045 ;
      RECT 1.935 0.815 3.665 1.045 ;
      RECT 4.815 0.815 7.985 1.045 ;
      RECT 2.295 1.245 6.545 1.475 ;
      RECT 7.335 1.245 8.705 1.475 ;
      RECT 1.215 1.675 1.865 1.905 ;
      RECT 2.655 1.675 4.745 1.905 ;
      RECT 1.935 2.110 5.825 2.340 ;
      RECT 0.135 3.100 1.865 3.330 ;
      RECT 4.095 3.100 6.545 3.330 ;
      RECT 3.375 3.535 7.985 3.765 ;
      RECT 0.495 3.965 5.465 4.195 ;
      RECT 6.975 3.965 9.065 4.195 ;
      RECT 1.575 4.395 6.545 4.625 ;
      RECT 2.295 4.830 4.385 5.060 ;
  END
END sdynff_1

END LIBRARY
