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
  SIZE 11.500 BY 5.440 ;
  SYMMETRY X Y ;
  SITE iris_weave_dbl ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 10.705 3.995 10.875 4.595 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.665 3.130 5.835 5.030 ;
        RECT 7.825 4.345 7.995 5.030 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.265 0.300 0.435 2.310 ;
        RECT 1.705 0.300 1.875 2.310 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.500 0.240 ;
        RECT 0.000 5.200 11.500 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 5.665 -0.085 5.835 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 11.690 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 11.500 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 11.500 0.085 ;
      RECT 0.985 0.085 1.155 0.630 ;
      RECT 3.145 0.085 3.315 0.630 ;
      RECT 6.025 0.085 6.195 0.630 ;
      RECT 7.465 0.085 7.635 0.630 ;
      RECT 9.625 0.085 9.795 0.630 ;
      RECT 2.425 0.300 2.595 2.310 ;
      RECT 3.865 0.300 4.035 0.630 ;
      RECT 4.585 0.300 4.755 2.310 ;
      RECT 5.305 0.300 5.475 0.630 ;
      RECT 6.745 0.300 6.915 2.310 ;
      RECT 8.185 0.300 8.355 2.310 ;
      RECT 8.905 0.300 9.075 2.310 ;
      RECT 10.345 0.300 10.515 2.310 ;
      RECT 4.225 0.410 4.395 1.445 ;
      RECT 4.945 0.410 5.115 1.095 ;
      RECT 7.105 0.410 7.275 4.595 ;
      RECT 3.505 0.765 3.675 1.095 ;
      RECT 0.625 0.845 0.795 1.445 ;
      RECT 1.345 0.845 1.515 1.445 ;
      RECT 2.065 0.845 2.235 4.595 ;
      RECT 2.785 0.845 2.955 1.875 ;
      RECT 5.665 0.845 5.835 1.445 ;
      RECT 7.825 0.845 7.995 1.445 ;
      RECT 9.265 0.845 9.435 1.445 ;
      RECT 9.985 0.845 10.155 1.445 ;
      RECT 3.505 1.265 3.675 2.310 ;
      RECT 4.945 1.265 5.115 4.165 ;
      RECT 6.025 1.705 6.195 2.310 ;
      RECT 9.265 1.705 9.435 3.300 ;
      RECT 0.985 1.980 1.155 2.635 ;
      RECT 3.145 1.980 3.315 2.635 ;
      RECT 5.305 1.980 5.475 2.635 ;
      RECT 7.465 1.980 7.635 2.635 ;
      RECT 9.625 1.980 9.795 2.635 ;
      RECT 3.865 2.090 4.035 2.420 ;
      RECT 2.785 2.140 2.955 4.595 ;
      RECT 4.225 2.140 4.395 4.595 ;
      RECT 0.000 2.635 1.895 2.805 ;
      RECT 3.125 2.635 4.055 2.805 ;
      RECT 5.285 2.635 6.935 2.805 ;
      RECT 7.445 2.635 9.095 2.805 ;
      RECT 9.605 2.635 11.500 2.805 ;
      RECT 1.705 2.805 1.875 3.460 ;
      RECT 3.865 2.805 4.035 3.460 ;
      RECT 6.745 2.805 6.915 3.460 ;
      RECT 8.905 2.805 9.075 3.460 ;
      RECT 10.345 2.805 10.515 3.460 ;
      RECT 8.185 3.020 8.355 3.350 ;
      RECT 2.425 3.130 2.595 5.140 ;
      RECT 3.145 3.130 3.315 5.140 ;
      RECT 4.585 3.130 4.755 4.595 ;
      RECT 6.385 3.130 6.555 4.675 ;
      RECT 7.465 3.130 7.635 4.165 ;
      RECT 9.625 3.130 9.795 5.140 ;
      RECT 11.065 3.130 11.235 5.140 ;
      RECT 7.825 3.565 7.995 4.175 ;
      RECT 8.545 3.565 8.715 4.175 ;
      RECT 9.985 3.565 10.155 4.595 ;
      RECT 0.265 3.995 0.435 5.140 ;
      RECT 3.505 3.995 3.675 4.595 ;
      RECT 6.745 3.995 6.915 5.140 ;
      RECT 9.265 3.995 9.435 4.595 ;
      RECT 0.625 4.345 0.795 5.030 ;
      RECT 1.345 4.345 1.515 4.675 ;
      RECT 4.945 4.345 5.115 4.675 ;
      RECT 8.545 4.345 8.715 4.675 ;
      RECT 0.985 4.810 1.155 5.140 ;
      RECT 1.705 4.810 1.875 5.355 ;
      RECT 3.865 4.810 4.035 5.140 ;
      RECT 4.585 4.810 4.755 5.355 ;
      RECT 5.305 4.810 5.475 5.140 ;
      RECT 6.025 4.810 6.195 5.140 ;
      RECT 7.465 4.810 7.635 5.140 ;
      RECT 8.185 4.810 8.355 5.140 ;
      RECT 8.905 4.810 9.075 5.355 ;
      RECT 10.345 4.810 10.515 5.355 ;
      RECT 0.000 5.355 11.500 5.525 ;
    LAYER met1 ;
      RECT 0.205 0.380 1.935 0.610 ;
      RECT 2.365 0.380 4.455 0.610 ;
      RECT 4.885 0.380 7.335 0.610 ;
      RECT 0.565 0.815 1.575 1.045 ;
      RECT 2.005 0.815 5.895 1.045 ;
      RECT 6.685 0.815 8.055 1.045 ;
      RECT 8.845 0.815 10.215 1.045 ;
      RECT 1.285 1.245 2.655 1.475 ;
      RECT 3.445 1.245 7.335 1.475 ;
      RECT 8.125 1.245 9.495 1.475 ;
      RECT 2.725 1.675 6.255 1.905 ;
      RECT 7.045 1.675 9.495 1.905 ;
      RECT 2.725 2.110 3.735 2.340 ;
      RECT 4.165 2.110 10.575 2.340 ;
      RECT 3.085 3.100 4.815 3.330 ;
      RECT 6.325 3.100 7.335 3.330 ;
      RECT 9.205 3.100 9.855 3.330 ;
      RECT 2.365 3.535 8.775 3.765 ;
      RECT 9.925 3.535 11.295 3.765 ;
      RECT 0.205 3.965 7.695 4.195 ;
      RECT 9.205 3.965 10.215 4.195 ;
      RECT 1.285 4.395 3.015 4.625 ;
      RECT 4.525 4.395 8.775 4.625 ;
      RECT 0.565 4.830 2.655 5.060 ;
      RECT 5.605 4.830 8.055 5.060 ;
  END
END sdynff_1

END LIBRARY
