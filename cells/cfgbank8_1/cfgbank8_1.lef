# cfgbank8_1: written by iris_weave.views.lef from build/gds/cfgbank8_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE iris_weave_dbl
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.460 BY 5.440 ;
END iris_weave_dbl

MACRO cfgbank8_1
  CLASS CORE ;
  FOREIGN cfgbank8_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 22.540 BY 5.440 ;
  SYMMETRY X Y ;
  SITE iris_weave_dbl ;
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.425 0.300 5.595 2.310 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.745 0.300 9.915 2.310 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 15.505 0.300 15.675 2.310 ;
    END
  END D2
  PIN D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 19.825 0.300 19.995 2.310 ;
    END
  END D3
  PIN D4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.425 3.130 5.595 5.140 ;
    END
  END D4
  PIN D5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.745 3.130 9.915 5.140 ;
    END
  END D5
  PIN D6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 15.505 3.130 15.675 5.140 ;
    END
  END D6
  PIN D7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 19.825 3.130 19.995 5.140 ;
    END
  END D7
  PIN GATE
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.745 0.410 0.915 1.445 ;
        RECT 1.465 0.845 1.635 1.445 ;
        RECT 2.185 0.845 2.355 1.445 ;
    END
  END GATE
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.265 0.300 3.435 2.310 ;
    END
  END Q0
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.905 0.300 12.075 2.310 ;
    END
  END Q1
  PIN Q2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.345 0.300 13.515 2.310 ;
    END
  END Q2
  PIN Q3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 21.985 0.300 22.155 2.310 ;
    END
  END Q3
  PIN Q4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.265 3.130 3.435 5.140 ;
    END
  END Q4
  PIN Q5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.905 3.130 12.075 5.140 ;
    END
  END Q5
  PIN Q6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.345 3.130 13.515 5.140 ;
    END
  END Q6
  PIN Q7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 21.985 3.130 22.155 5.140 ;
    END
  END Q7
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 22.540 0.240 ;
        RECT 0.000 5.200 22.540 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 22.540 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 22.540 0.085 ;
      RECT 1.105 0.085 1.275 0.630 ;
      RECT 2.545 0.085 2.715 0.630 ;
      RECT 3.985 0.085 4.155 0.630 ;
      RECT 7.585 0.085 7.755 0.630 ;
      RECT 11.185 0.085 11.355 0.630 ;
      RECT 12.625 0.085 12.795 0.685 ;
      RECT 14.065 0.085 14.235 0.630 ;
      RECT 17.665 0.085 17.835 0.630 ;
      RECT 21.265 0.085 21.435 0.630 ;
      RECT 0.385 0.300 0.555 2.310 ;
      RECT 1.825 0.300 1.995 2.310 ;
      RECT 4.705 0.300 4.875 2.310 ;
      RECT 6.145 0.300 6.315 2.310 ;
      RECT 9.025 0.300 9.195 2.310 ;
      RECT 10.465 0.300 10.635 2.310 ;
      RECT 14.785 0.300 14.955 2.310 ;
      RECT 16.225 0.300 16.395 2.310 ;
      RECT 19.105 0.300 19.275 2.310 ;
      RECT 20.545 0.300 20.715 2.310 ;
      RECT 3.625 0.410 3.795 1.445 ;
      RECT 6.505 0.410 6.675 1.445 ;
      RECT 7.225 0.410 7.395 1.095 ;
      RECT 7.945 0.410 8.115 1.095 ;
      RECT 8.305 0.410 8.475 5.030 ;
      RECT 13.705 0.410 13.875 1.445 ;
      RECT 16.585 0.410 16.755 1.445 ;
      RECT 17.305 0.410 17.475 1.095 ;
      RECT 18.025 0.410 18.195 1.095 ;
      RECT 18.385 0.410 18.555 5.030 ;
      RECT 5.785 0.765 5.955 1.095 ;
      RECT 9.385 0.765 9.555 1.095 ;
      RECT 15.865 0.765 16.035 1.095 ;
      RECT 19.465 0.765 19.635 1.095 ;
      RECT 4.345 0.845 4.515 1.875 ;
      RECT 6.865 0.845 7.035 4.595 ;
      RECT 8.665 0.845 8.835 1.875 ;
      RECT 10.825 0.845 10.995 1.445 ;
      RECT 11.545 0.845 11.715 1.875 ;
      RECT 14.425 0.845 14.595 1.875 ;
      RECT 16.945 0.845 17.115 4.595 ;
      RECT 18.745 0.845 18.915 1.875 ;
      RECT 20.905 0.845 21.075 1.445 ;
      RECT 21.625 0.845 21.795 1.875 ;
      RECT 5.785 1.265 5.955 4.175 ;
      RECT 7.225 1.265 7.395 4.175 ;
      RECT 7.945 1.265 8.115 1.875 ;
      RECT 9.385 1.265 9.555 4.175 ;
      RECT 15.865 1.265 16.035 4.175 ;
      RECT 17.305 1.265 17.475 4.175 ;
      RECT 18.025 1.265 18.195 1.875 ;
      RECT 19.465 1.265 19.635 4.175 ;
      RECT 1.105 1.980 1.275 2.635 ;
      RECT 2.545 1.980 2.715 2.635 ;
      RECT 3.985 1.980 4.155 2.635 ;
      RECT 7.585 1.980 7.755 2.635 ;
      RECT 11.185 1.980 11.355 2.635 ;
      RECT 14.065 1.980 14.235 2.635 ;
      RECT 17.665 1.980 17.835 2.635 ;
      RECT 21.265 1.980 21.435 2.635 ;
      RECT 12.625 2.035 12.795 2.635 ;
      RECT 0.745 2.140 0.915 4.595 ;
      RECT 2.185 2.140 2.355 4.595 ;
      RECT 0.000 2.635 0.575 2.805 ;
      RECT 1.085 2.635 2.015 2.805 ;
      RECT 2.525 2.635 5.615 2.805 ;
      RECT 6.125 2.635 6.695 2.805 ;
      RECT 7.565 2.635 8.135 2.805 ;
      RECT 8.645 2.635 9.215 2.805 ;
      RECT 9.725 2.635 15.695 2.805 ;
      RECT 16.205 2.635 16.775 2.805 ;
      RECT 17.645 2.635 18.215 2.805 ;
      RECT 18.725 2.635 19.295 2.805 ;
      RECT 19.805 2.635 22.540 2.805 ;
      RECT 1.105 2.805 1.275 3.460 ;
      RECT 2.545 2.805 2.715 3.460 ;
      RECT 3.985 2.805 4.155 3.460 ;
      RECT 7.585 2.805 7.755 3.460 ;
      RECT 11.185 2.805 11.355 3.460 ;
      RECT 12.625 2.805 12.795 3.405 ;
      RECT 14.065 2.805 14.235 3.460 ;
      RECT 17.665 2.805 17.835 3.460 ;
      RECT 21.265 2.805 21.435 3.460 ;
      RECT 0.385 3.130 0.555 5.140 ;
      RECT 1.825 3.130 1.995 5.140 ;
      RECT 4.705 3.130 4.875 5.140 ;
      RECT 6.145 3.130 6.315 5.140 ;
      RECT 9.025 3.130 9.195 5.140 ;
      RECT 10.465 3.130 10.635 5.140 ;
      RECT 14.785 3.130 14.955 5.140 ;
      RECT 16.225 3.130 16.395 5.140 ;
      RECT 19.105 3.130 19.275 5.140 ;
      RECT 20.545 3.130 20.715 5.140 ;
      RECT 3.625 3.565 3.795 4.595 ;
      RECT 6.505 3.565 6.675 4.595 ;
      RECT 7.945 3.565 8.115 4.175 ;
      RECT 8.665 3.565 8.835 4.595 ;
      RECT 11.545 3.565 11.715 4.595 ;
      RECT 13.705 3.565 13.875 4.595 ;
      RECT 16.585 3.565 16.755 4.595 ;
      RECT 18.025 3.565 18.195 4.175 ;
      RECT 18.745 3.565 18.915 4.595 ;
      RECT 21.625 3.565 21.795 4.595 ;
      RECT 1.465 3.995 1.635 4.595 ;
      RECT 4.345 3.995 4.515 4.595 ;
      RECT 10.825 3.995 10.995 4.595 ;
      RECT 14.425 3.995 14.595 4.595 ;
      RECT 20.905 3.995 21.075 4.595 ;
      RECT 5.785 4.345 5.955 4.675 ;
      RECT 7.225 4.345 7.395 5.030 ;
      RECT 7.945 4.345 8.115 5.030 ;
      RECT 9.385 4.345 9.555 4.675 ;
      RECT 15.865 4.345 16.035 4.675 ;
      RECT 17.305 4.345 17.475 5.030 ;
      RECT 18.025 4.345 18.195 5.030 ;
      RECT 19.465 4.345 19.635 4.675 ;
      RECT 12.625 4.755 12.795 5.355 ;
      RECT 1.105 4.810 1.275 5.355 ;
      RECT 2.545 4.810 2.715 5.355 ;
      RECT 3.985 4.810 4.155 5.355 ;
      RECT 7.585 4.810 7.755 5.355 ;
      RECT 11.185 4.810 11.355 5.355 ;
      RECT 14.065 4.810 14.235 5.355 ;
      RECT 17.665 4.810 17.835 5.355 ;
      RECT 21.265 4.810 21.435 5.355 ;
      RECT 0.000 5.355 22.540 5.525 ;
    LAYER met1 ;
      RECT 3.565 0.380 6.735 0.610 ;
      RECT 7.165 0.380 8.535 0.610 ;
      RECT 13.645 0.380 16.815 0.610 ;
      RECT 17.245 0.380 18.615 0.610 ;
      RECT 0.685 0.815 2.415 1.045 ;
      RECT 5.725 0.815 19.695 1.045 ;
      RECT 6.805 1.245 8.175 1.475 ;
      RECT 8.965 1.245 11.055 1.475 ;
      RECT 16.885 1.245 18.255 1.475 ;
      RECT 19.045 1.245 21.135 1.475 ;
      RECT 4.285 1.675 6.375 1.905 ;
      RECT 8.605 1.675 11.775 1.905 ;
      RECT 14.365 1.675 16.455 1.905 ;
      RECT 18.685 1.675 21.855 1.905 ;
      RECT 0.325 2.110 19.695 2.340 ;
      RECT 3.565 3.535 6.735 3.765 ;
      RECT 7.165 3.535 8.175 3.765 ;
      RECT 8.605 3.535 11.775 3.765 ;
      RECT 13.645 3.535 16.815 3.765 ;
      RECT 17.245 3.535 18.255 3.765 ;
      RECT 18.685 3.535 21.855 3.765 ;
      RECT 0.685 3.965 1.695 4.195 ;
      RECT 4.285 3.965 6.375 4.195 ;
      RECT 8.965 3.965 11.055 4.195 ;
      RECT 14.365 3.965 16.455 4.195 ;
      RECT 19.045 3.965 21.135 4.195 ;
      RECT 0.325 4.395 9.615 4.625 ;
      RECT 15.805 4.395 19.695 4.625 ;
      RECT 7.165 4.830 8.535 5.060 ;
      RECT 17.245 4.830 18.615 5.060 ;
  END
END cfgbank8_1

END LIBRARY
