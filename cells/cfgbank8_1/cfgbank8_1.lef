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
  SIZE 20.700 BY 5.440 ;
  SYMMETRY X Y ;
  SITE iris_weave_dbl ;
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.785 0.300 3.955 2.310 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.105 0.300 8.275 2.310 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.865 0.300 14.035 2.310 ;
    END
  END D2
  PIN D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 18.185 0.300 18.355 2.310 ;
    END
  END D3
  PIN D4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.785 3.130 3.955 5.140 ;
    END
  END D4
  PIN D5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.105 3.130 8.275 5.140 ;
    END
  END D5
  PIN D6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.865 3.130 14.035 5.140 ;
    END
  END D6
  PIN D7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 18.185 3.130 18.355 5.140 ;
    END
  END D7
  PIN GATE
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.545 0.845 0.715 1.445 ;
    END
  END GATE
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.625 0.300 1.795 2.310 ;
    END
  END Q0
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.265 0.300 10.435 2.310 ;
    END
  END Q1
  PIN Q2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.705 0.300 11.875 2.310 ;
    END
  END Q2
  PIN Q3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 20.345 0.300 20.515 2.310 ;
    END
  END Q3
  PIN Q4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.625 3.130 1.795 5.140 ;
    END
  END Q4
  PIN Q5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.265 3.130 10.435 5.140 ;
    END
  END Q5
  PIN Q6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.705 3.130 11.875 5.140 ;
    END
  END Q6
  PIN Q7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 20.345 3.130 20.515 5.140 ;
    END
  END Q7
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 20.700 0.240 ;
        RECT 0.000 5.200 20.700 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 20.700 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 20.700 0.085 ;
      RECT 0.185 0.085 0.355 0.630 ;
      RECT 2.345 0.085 2.515 0.630 ;
      RECT 5.945 0.085 6.115 0.630 ;
      RECT 9.545 0.085 9.715 0.630 ;
      RECT 10.985 0.085 11.155 0.630 ;
      RECT 12.425 0.085 12.595 0.630 ;
      RECT 16.025 0.085 16.195 0.630 ;
      RECT 19.625 0.085 19.795 0.630 ;
      RECT 0.905 0.300 1.075 2.310 ;
      RECT 3.065 0.300 3.235 2.310 ;
      RECT 4.505 0.300 4.675 2.310 ;
      RECT 7.385 0.300 7.555 2.310 ;
      RECT 8.825 0.300 8.995 2.310 ;
      RECT 13.145 0.300 13.315 2.310 ;
      RECT 14.585 0.300 14.755 2.310 ;
      RECT 17.465 0.300 17.635 2.310 ;
      RECT 18.905 0.300 19.075 2.310 ;
      RECT 1.985 0.410 2.155 3.300 ;
      RECT 5.225 0.410 5.395 4.595 ;
      RECT 5.585 0.410 5.755 1.095 ;
      RECT 6.305 0.410 6.475 1.095 ;
      RECT 7.025 0.410 7.195 1.445 ;
      RECT 9.905 0.410 10.075 1.445 ;
      RECT 12.065 0.410 12.235 1.445 ;
      RECT 14.945 0.410 15.115 1.445 ;
      RECT 17.105 0.410 17.275 1.445 ;
      RECT 19.985 0.410 20.155 1.445 ;
      RECT 4.145 0.765 4.315 1.095 ;
      RECT 7.745 0.765 7.915 1.095 ;
      RECT 14.225 0.765 14.395 1.095 ;
      RECT 15.665 0.765 15.835 1.095 ;
      RECT 16.385 0.765 16.555 1.095 ;
      RECT 17.825 0.765 17.995 1.095 ;
      RECT 2.705 0.845 2.875 1.875 ;
      RECT 3.425 0.845 3.595 4.595 ;
      RECT 4.865 0.845 5.035 3.300 ;
      RECT 6.665 0.845 6.835 1.445 ;
      RECT 9.185 0.845 9.355 1.875 ;
      RECT 12.785 0.845 12.955 1.875 ;
      RECT 13.505 0.845 13.675 4.595 ;
      RECT 15.305 0.845 15.475 4.595 ;
      RECT 18.545 0.845 18.715 5.030 ;
      RECT 19.265 0.845 19.435 1.875 ;
      RECT 4.145 1.265 4.315 4.175 ;
      RECT 5.585 1.265 5.755 4.175 ;
      RECT 6.305 1.265 6.475 1.875 ;
      RECT 7.745 1.265 7.915 4.175 ;
      RECT 14.225 1.265 14.395 4.175 ;
      RECT 15.665 1.265 15.835 4.175 ;
      RECT 16.385 1.265 16.555 1.875 ;
      RECT 17.825 1.265 17.995 4.175 ;
      RECT 0.185 1.980 0.355 2.635 ;
      RECT 2.345 1.980 2.515 2.635 ;
      RECT 5.945 1.980 6.115 2.635 ;
      RECT 9.545 1.980 9.715 2.635 ;
      RECT 10.985 1.980 11.155 2.635 ;
      RECT 12.425 1.980 12.595 2.635 ;
      RECT 16.025 1.980 16.195 2.635 ;
      RECT 19.625 1.980 19.795 2.635 ;
      RECT 0.545 2.140 0.715 4.595 ;
      RECT 0.000 2.635 0.375 2.805 ;
      RECT 0.885 2.635 1.815 2.805 ;
      RECT 2.325 2.635 3.255 2.805 ;
      RECT 5.925 2.635 7.575 2.805 ;
      RECT 8.085 2.635 13.335 2.805 ;
      RECT 14.565 2.635 15.135 2.805 ;
      RECT 16.005 2.635 17.655 2.805 ;
      RECT 18.885 2.635 20.700 2.805 ;
      RECT 0.185 2.805 0.355 3.460 ;
      RECT 2.345 2.805 2.515 3.460 ;
      RECT 5.945 2.805 6.115 3.460 ;
      RECT 9.545 2.805 9.715 3.460 ;
      RECT 10.985 2.805 11.155 3.460 ;
      RECT 12.425 2.805 12.595 3.460 ;
      RECT 16.025 2.805 16.195 3.460 ;
      RECT 19.625 2.805 19.795 3.460 ;
      RECT 0.905 3.130 1.075 5.140 ;
      RECT 3.065 3.130 3.235 5.140 ;
      RECT 4.505 3.130 4.675 5.140 ;
      RECT 7.385 3.130 7.555 5.140 ;
      RECT 8.825 3.130 8.995 5.140 ;
      RECT 13.145 3.130 13.315 5.140 ;
      RECT 14.585 3.130 14.755 5.140 ;
      RECT 16.385 3.130 16.555 4.175 ;
      RECT 16.745 3.130 16.915 5.030 ;
      RECT 17.465 3.130 17.635 5.140 ;
      RECT 18.905 3.130 19.075 5.140 ;
      RECT 1.985 3.565 2.155 4.595 ;
      RECT 4.865 3.565 5.035 4.595 ;
      RECT 6.305 3.565 6.475 4.175 ;
      RECT 6.665 3.565 6.835 5.030 ;
      RECT 11.345 3.565 11.515 4.595 ;
      RECT 12.065 3.565 12.235 4.595 ;
      RECT 14.945 3.565 15.115 4.595 ;
      RECT 17.105 3.565 17.275 4.595 ;
      RECT 19.985 3.565 20.155 4.595 ;
      RECT 2.705 3.995 2.875 4.595 ;
      RECT 7.025 3.995 7.195 4.595 ;
      RECT 9.185 3.995 9.355 4.595 ;
      RECT 9.905 3.995 10.075 4.595 ;
      RECT 12.785 3.995 12.955 4.595 ;
      RECT 19.265 3.995 19.435 4.595 ;
      RECT 4.145 4.345 4.315 4.675 ;
      RECT 5.585 4.345 5.755 4.675 ;
      RECT 6.305 4.345 6.475 4.675 ;
      RECT 7.745 4.345 7.915 5.030 ;
      RECT 14.225 4.345 14.395 4.675 ;
      RECT 15.665 4.345 15.835 4.675 ;
      RECT 16.385 4.345 16.555 4.675 ;
      RECT 17.825 4.345 17.995 5.030 ;
      RECT 0.185 4.810 0.355 5.355 ;
      RECT 2.345 4.810 2.515 5.355 ;
      RECT 5.945 4.810 6.115 5.355 ;
      RECT 9.545 4.810 9.715 5.355 ;
      RECT 10.985 4.810 11.155 5.355 ;
      RECT 12.425 4.810 12.595 5.355 ;
      RECT 16.025 4.810 16.195 5.355 ;
      RECT 19.625 4.810 19.795 5.355 ;
      RECT 0.000 5.355 20.700 5.525 ;
    LAYER met1 ;
      RECT 1.925 0.380 3.295 0.610 ;
      RECT 5.165 0.380 6.535 0.610 ;
      RECT 6.965 0.380 10.135 0.610 ;
      RECT 12.005 0.380 15.175 0.610 ;
      RECT 17.045 0.380 20.215 0.610 ;
      RECT 3.365 0.815 4.375 1.045 ;
      RECT 6.605 0.815 7.975 1.045 ;
      RECT 13.445 0.815 14.455 1.045 ;
      RECT 15.245 0.815 16.615 1.045 ;
      RECT 17.765 0.815 18.775 1.045 ;
      RECT 3.365 1.245 6.895 1.475 ;
      RECT 15.605 1.245 16.615 1.475 ;
      RECT 2.645 1.675 4.735 1.905 ;
      RECT 7.325 1.675 9.415 1.905 ;
      RECT 12.725 1.675 14.815 1.905 ;
      RECT 17.405 1.675 19.495 1.905 ;
      RECT 0.485 2.110 18.055 2.340 ;
      RECT 1.925 3.100 5.095 3.330 ;
      RECT 13.445 3.100 16.975 3.330 ;
      RECT 1.925 3.535 5.095 3.765 ;
      RECT 5.525 3.535 11.575 3.765 ;
      RECT 12.005 3.535 15.175 3.765 ;
      RECT 17.045 3.535 20.215 3.765 ;
      RECT 2.645 3.965 4.735 4.195 ;
      RECT 6.965 3.965 10.135 4.195 ;
      RECT 12.725 3.965 14.815 4.195 ;
      RECT 17.405 3.965 19.495 4.195 ;
      RECT 0.845 4.395 4.375 4.625 ;
      RECT 5.165 4.395 6.535 4.625 ;
      RECT 7.325 4.395 9.415 4.625 ;
      RECT 11.285 4.395 14.455 4.625 ;
      RECT 15.245 4.395 16.615 4.625 ;
      RECT 6.605 4.830 7.975 5.060 ;
      RECT 16.685 4.830 18.775 5.060 ;
  END
END cfgbank8_1

END LIBRARY
