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
        RECT 4.875 0.765 5.045 1.095 ;
        RECT 1.275 0.845 1.445 3.300 ;
        RECT 3.795 0.845 3.965 1.445 ;
        RECT 3.435 1.265 3.605 3.735 ;
        RECT 0.555 3.130 0.725 4.595 ;
        RECT 4.155 3.565 4.325 4.675 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.275 4.345 1.445 4.675 ;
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
      RECT 8.835 0.300 9.005 4.165 ;
      RECT 0.555 0.410 0.725 1.445 ;
      RECT 3.435 0.410 3.605 1.095 ;
      RECT 5.595 0.410 5.765 1.445 ;
      RECT 2.715 0.845 2.885 2.310 ;
      RECT 4.155 0.845 4.325 1.875 ;
      RECT 6.315 0.845 6.485 1.875 ;
      RECT 7.755 0.845 7.925 3.300 ;
      RECT 8.475 0.845 8.645 1.445 ;
      RECT 4.875 1.265 5.045 1.875 ;
      RECT 7.035 1.275 7.205 5.030 ;
      RECT 0.915 1.980 1.085 2.635 ;
      RECT 3.075 1.980 3.245 2.635 ;
      RECT 5.235 1.980 5.405 2.635 ;
      RECT 5.955 1.980 6.125 2.635 ;
      RECT 8.115 1.980 8.285 2.635 ;
      RECT 3.795 2.090 3.965 2.420 ;
      RECT 1.995 2.140 2.165 3.300 ;
      RECT 0.000 2.635 1.105 2.805 ;
      RECT 2.335 2.635 3.265 2.805 ;
      RECT 3.775 2.635 6.865 2.805 ;
      RECT 8.095 2.635 8.665 2.805 ;
      RECT 0.195 2.805 0.365 3.460 ;
      RECT 2.355 2.805 2.525 3.350 ;
      RECT 3.795 2.805 3.965 3.460 ;
      RECT 6.675 2.805 6.845 3.460 ;
      RECT 1.635 3.020 1.805 3.350 ;
      RECT 0.915 3.130 1.085 4.165 ;
      RECT 3.075 3.130 3.245 5.140 ;
      RECT 5.955 3.130 6.125 4.595 ;
      RECT 7.395 3.130 7.565 5.140 ;
      RECT 1.275 3.565 1.445 4.175 ;
      RECT 1.995 3.565 2.165 4.175 ;
      RECT 0.195 3.995 0.365 5.140 ;
      RECT 3.435 3.995 3.605 5.030 ;
      RECT 4.875 3.995 5.045 4.675 ;
      RECT 6.315 3.995 6.485 4.595 ;
      RECT 1.995 4.345 2.165 4.675 ;
      RECT 0.915 4.810 1.085 5.140 ;
      RECT 1.635 4.810 1.805 5.140 ;
      RECT 2.355 4.810 2.525 5.355 ;
      RECT 3.795 4.810 3.965 5.355 ;
      RECT 4.515 4.810 4.685 5.140 ;
      RECT 5.235 4.810 5.405 5.140 ;
      RECT 5.955 4.810 6.125 5.355 ;
      RECT 6.675 4.810 6.845 5.140 ;
      RECT 0.000 5.355 9.200 5.525 ;
    LAYER met1 ;
      RECT 0.495 0.380 1.865 0.610 ;
      RECT 3.375 0.380 5.825 0.610 ;
      RECT 3.735 0.815 5.105 1.045 ;
      RECT 7.335 0.815 8.705 1.045 ;
      RECT 1.215 1.245 4.025 1.475 ;
      RECT 4.815 1.245 7.265 1.475 ;
      RECT 2.295 1.675 6.545 1.905 ;
      RECT 0.135 2.110 2.225 2.340 ;
      RECT 2.655 2.110 4.745 2.340 ;
      RECT 0.495 3.100 1.505 3.330 ;
      RECT 1.935 3.100 7.985 3.330 ;
      RECT 1.215 3.535 2.225 3.765 ;
      RECT 3.375 3.535 4.385 3.765 ;
      RECT 0.135 3.965 1.145 4.195 ;
      RECT 1.935 3.965 5.105 4.195 ;
      RECT 6.255 3.965 9.065 4.195 ;
      RECT 1.935 4.395 7.625 4.625 ;
      RECT 0.135 4.830 7.265 5.060 ;
  END
END sdynff_1

END LIBRARY
