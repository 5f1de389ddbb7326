# sdynbank4_1: written by iris_weave.views.lef from build/gds/sdynbank4_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE iris_weave_dbl
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.460 BY 5.440 ;
END iris_weave_dbl

MACRO sdynbank4_1
  CLASS CORE ;
  FOREIGN sdynbank4_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 31.740 BY 5.440 ;
  SYMMETRY X Y ;
  SITE iris_weave_dbl ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 28.025 0.410 28.195 1.445 ;
    END
  END CLK
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.385 4.345 1.555 5.030 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.865 4.345 8.035 5.030 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 15.065 4.345 15.235 4.675 ;
    END
  END D2
  PIN D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 22.265 4.345 22.435 4.675 ;
    END
  END D3
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.065 0.300 6.235 2.310 ;
    END
  END Q0
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 12.545 0.300 12.715 2.310 ;
    END
  END Q1
  PIN Q2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 19.745 0.300 19.915 2.310 ;
    END
  END Q2
  PIN Q3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 26.945 0.300 27.115 2.310 ;
    END
  END Q3
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 31.740 0.240 ;
        RECT 0.000 5.200 31.740 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 31.740 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 31.740 0.085 ;
      RECT 1.025 0.085 1.195 0.630 ;
      RECT 2.465 0.085 2.635 0.630 ;
      RECT 5.345 0.085 5.515 0.630 ;
      RECT 7.505 0.085 7.675 0.630 ;
      RECT 8.945 0.085 9.115 0.630 ;
      RECT 11.825 0.085 11.995 0.630 ;
      RECT 13.265 0.085 13.435 0.630 ;
      RECT 14.705 0.085 14.875 0.630 ;
      RECT 16.145 0.085 16.315 0.630 ;
      RECT 19.025 0.085 19.195 0.630 ;
      RECT 20.465 0.085 20.635 0.630 ;
      RECT 21.905 0.085 22.075 0.630 ;
      RECT 23.345 0.085 23.515 0.630 ;
      RECT 26.225 0.085 26.395 0.630 ;
      RECT 28.385 0.085 28.555 0.630 ;
      RECT 29.825 0.085 29.995 0.630 ;
      RECT 0.305 0.300 0.475 2.310 ;
      RECT 1.745 0.300 1.915 2.310 ;
      RECT 3.185 0.300 3.355 0.630 ;
      RECT 3.905 0.300 4.075 2.310 ;
      RECT 4.625 0.300 4.795 0.630 ;
      RECT 6.785 0.300 6.955 2.310 ;
      RECT 8.225 0.300 8.395 2.310 ;
      RECT 9.665 0.300 9.835 0.630 ;
      RECT 10.385 0.300 10.555 2.310 ;
      RECT 11.105 0.300 11.275 0.630 ;
      RECT 13.985 0.300 14.155 2.310 ;
      RECT 15.425 0.300 15.595 2.310 ;
      RECT 16.865 0.300 17.035 0.630 ;
      RECT 17.585 0.300 17.755 2.310 ;
      RECT 18.305 0.300 18.475 0.630 ;
      RECT 21.185 0.300 21.355 2.310 ;
      RECT 22.625 0.300 22.795 2.310 ;
      RECT 24.065 0.300 24.235 0.630 ;
      RECT 24.785 0.300 24.955 2.310 ;
      RECT 25.505 0.300 25.675 0.630 ;
      RECT 27.665 0.300 27.835 2.310 ;
      RECT 29.105 0.300 29.275 2.310 ;
      RECT 0.665 0.410 0.835 3.300 ;
      RECT 2.825 0.410 2.995 1.095 ;
      RECT 3.545 0.410 3.715 1.445 ;
      RECT 5.705 0.410 5.875 1.445 ;
      RECT 10.025 0.410 10.195 1.445 ;
      RECT 12.185 0.410 12.355 1.445 ;
      RECT 17.225 0.410 17.395 1.445 ;
      RECT 19.385 0.410 19.555 1.445 ;
      RECT 24.425 0.410 24.595 1.445 ;
      RECT 26.585 0.410 26.755 1.445 ;
      RECT 4.265 0.765 4.435 1.095 ;
      RECT 4.985 0.765 5.155 4.595 ;
      RECT 9.305 0.765 9.475 1.095 ;
      RECT 10.745 0.765 10.915 1.095 ;
      RECT 11.465 0.765 11.635 2.310 ;
      RECT 16.505 0.765 16.675 1.095 ;
      RECT 17.945 0.765 18.115 1.095 ;
      RECT 18.665 0.765 18.835 2.310 ;
      RECT 23.705 0.765 23.875 1.095 ;
      RECT 25.145 0.765 25.315 1.095 ;
      RECT 25.865 0.765 26.035 2.310 ;
      RECT 2.105 0.845 2.275 1.875 ;
      RECT 4.625 0.845 4.795 1.445 ;
      RECT 7.145 0.845 7.315 1.875 ;
      RECT 8.585 0.845 8.755 1.875 ;
      RECT 11.105 0.845 11.275 1.445 ;
      RECT 13.625 0.845 13.795 5.030 ;
      RECT 14.345 0.845 14.515 1.445 ;
      RECT 15.785 0.845 15.955 1.875 ;
      RECT 18.305 0.845 18.475 1.445 ;
      RECT 20.825 0.845 20.995 5.030 ;
      RECT 21.545 0.845 21.715 1.445 ;
      RECT 22.985 0.845 23.155 1.875 ;
      RECT 25.505 0.845 25.675 1.445 ;
      RECT 28.745 0.845 28.915 1.445 ;
      RECT 29.465 0.845 29.635 1.445 ;
      RECT 2.825 1.265 2.995 4.675 ;
      RECT 4.265 1.265 4.435 2.310 ;
      RECT 9.305 1.265 9.475 1.875 ;
      RECT 10.745 1.265 10.915 3.300 ;
      RECT 16.505 1.265 16.675 1.875 ;
      RECT 17.945 1.265 18.115 3.735 ;
      RECT 23.705 1.265 23.875 1.875 ;
      RECT 25.145 1.265 25.315 3.735 ;
      RECT 6.425 1.705 6.595 5.030 ;
      RECT 1.025 1.980 1.195 2.635 ;
      RECT 2.465 1.980 2.635 2.635 ;
      RECT 4.625 1.980 4.795 2.635 ;
      RECT 5.345 1.980 5.515 2.635 ;
      RECT 7.505 1.980 7.675 2.635 ;
      RECT 8.945 1.980 9.115 2.635 ;
      RECT 11.105 1.980 11.275 2.635 ;
      RECT 11.825 1.980 11.995 2.635 ;
      RECT 13.265 1.980 13.435 2.635 ;
      RECT 14.705 1.980 14.875 2.635 ;
      RECT 16.145 1.980 16.315 2.635 ;
      RECT 18.305 1.980 18.475 2.635 ;
      RECT 19.025 1.980 19.195 2.635 ;
      RECT 20.465 1.980 20.635 2.635 ;
      RECT 21.905 1.980 22.075 2.635 ;
      RECT 23.345 1.980 23.515 2.635 ;
      RECT 25.505 1.980 25.675 2.635 ;
      RECT 26.225 1.980 26.395 2.635 ;
      RECT 28.385 1.980 28.555 2.635 ;
      RECT 29.825 1.980 29.995 2.635 ;
      RECT 3.185 2.090 3.355 2.420 ;
      RECT 9.665 2.090 9.835 2.420 ;
      RECT 16.865 2.090 17.035 2.420 ;
      RECT 24.065 2.090 24.235 2.420 ;
      RECT 3.545 2.140 3.715 4.675 ;
      RECT 7.865 2.140 8.035 4.175 ;
      RECT 8.585 2.140 8.755 4.175 ;
      RECT 10.025 2.140 10.195 4.675 ;
      RECT 15.065 2.140 15.235 4.175 ;
      RECT 15.785 2.140 15.955 4.175 ;
      RECT 17.225 2.140 17.395 4.675 ;
      RECT 22.265 2.140 22.435 4.175 ;
      RECT 22.985 2.140 23.155 4.175 ;
      RECT 24.425 2.140 24.595 4.675 ;
      RECT 28.025 2.140 28.195 4.595 ;
      RECT 0.000 2.635 0.495 2.805 ;
      RECT 1.005 2.635 2.655 2.805 ;
      RECT 3.885 2.635 4.815 2.805 ;
      RECT 5.325 2.635 6.255 2.805 ;
      RECT 6.765 2.635 7.695 2.805 ;
      RECT 8.925 2.635 9.855 2.805 ;
      RECT 11.085 2.635 13.455 2.805 ;
      RECT 13.965 2.635 14.895 2.805 ;
      RECT 16.125 2.635 17.055 2.805 ;
      RECT 18.285 2.635 20.655 2.805 ;
      RECT 21.165 2.635 22.095 2.805 ;
      RECT 23.325 2.635 24.255 2.805 ;
      RECT 25.485 2.635 27.855 2.805 ;
      RECT 28.365 2.635 31.740 2.805 ;
      RECT 0.305 2.805 0.475 3.460 ;
      RECT 2.465 2.805 2.635 3.350 ;
      RECT 5.345 2.805 5.515 3.460 ;
      RECT 6.785 2.805 6.955 3.460 ;
      RECT 8.945 2.805 9.115 3.350 ;
      RECT 11.825 2.805 11.995 3.460 ;
      RECT 13.265 2.805 13.435 3.460 ;
      RECT 13.985 2.805 14.155 3.460 ;
      RECT 16.145 2.805 16.315 3.350 ;
      RECT 19.025 2.805 19.195 3.460 ;
      RECT 20.465 2.805 20.635 3.460 ;
      RECT 21.185 2.805 21.355 3.460 ;
      RECT 23.345 2.805 23.515 3.350 ;
      RECT 26.225 2.805 26.395 3.460 ;
      RECT 28.385 2.805 28.555 3.460 ;
      RECT 30.545 2.805 30.715 3.460 ;
      RECT 1.745 3.020 1.915 3.350 ;
      RECT 8.225 3.020 8.395 3.350 ;
      RECT 15.425 3.020 15.595 3.350 ;
      RECT 22.625 3.020 22.795 3.350 ;
      RECT 1.025 3.130 1.195 4.595 ;
      RECT 4.625 3.130 4.795 5.140 ;
      RECT 6.065 3.130 6.235 3.735 ;
      RECT 7.505 3.130 7.675 4.595 ;
      RECT 10.385 3.130 10.555 5.140 ;
      RECT 11.105 3.130 11.275 5.140 ;
      RECT 11.465 3.130 11.635 4.595 ;
      RECT 12.185 3.130 12.355 4.595 ;
      RECT 12.545 3.130 12.715 3.735 ;
      RECT 14.705 3.130 14.875 3.735 ;
      RECT 18.305 3.130 18.475 5.140 ;
      RECT 19.385 3.130 19.555 4.595 ;
      RECT 19.745 3.130 19.915 4.595 ;
      RECT 21.905 3.130 22.075 3.735 ;
      RECT 25.505 3.130 25.675 5.140 ;
      RECT 26.585 3.130 26.755 4.595 ;
      RECT 26.945 3.130 27.115 4.595 ;
      RECT 27.665 3.130 27.835 5.140 ;
      RECT 29.105 3.130 29.275 5.140 ;
      RECT 29.825 3.130 29.995 5.140 ;
      RECT 31.265 3.130 31.435 5.140 ;
      RECT 1.385 3.565 1.555 4.175 ;
      RECT 2.105 3.565 2.275 4.175 ;
      RECT 5.705 3.565 5.875 4.595 ;
      RECT 9.665 3.565 9.835 4.595 ;
      RECT 17.585 3.565 17.755 5.140 ;
      RECT 18.665 3.565 18.835 4.595 ;
      RECT 24.785 3.565 24.955 5.140 ;
      RECT 25.865 3.565 26.035 4.595 ;
      RECT 0.665 3.995 0.835 4.595 ;
      RECT 7.145 3.995 7.315 4.595 ;
      RECT 9.305 3.995 9.475 4.675 ;
      RECT 14.345 3.995 14.515 4.595 ;
      RECT 16.505 3.995 16.675 4.675 ;
      RECT 21.545 3.995 21.715 4.595 ;
      RECT 23.705 3.995 23.875 4.675 ;
      RECT 28.745 3.995 28.915 4.595 ;
      RECT 30.185 3.995 30.355 4.595 ;
      RECT 30.905 3.995 31.075 4.595 ;
      RECT 2.105 4.345 2.275 5.030 ;
      RECT 8.585 4.345 8.755 5.030 ;
      RECT 15.785 4.345 15.955 5.030 ;
      RECT 22.985 4.345 23.155 5.030 ;
      RECT 0.305 4.425 0.475 5.140 ;
      RECT 3.905 4.425 4.075 5.140 ;
      RECT 6.785 4.425 6.955 5.140 ;
      RECT 1.025 4.810 1.195 5.140 ;
      RECT 1.745 4.810 1.915 5.140 ;
      RECT 2.465 4.810 2.635 5.355 ;
      RECT 3.185 4.810 3.355 5.140 ;
      RECT 5.345 4.810 5.515 5.140 ;
      RECT 6.065 4.810 6.235 5.355 ;
      RECT 7.505 4.810 7.675 5.140 ;
      RECT 8.225 4.810 8.395 5.140 ;
      RECT 8.945 4.810 9.115 5.355 ;
      RECT 9.665 4.810 9.835 5.140 ;
      RECT 11.825 4.810 11.995 5.140 ;
      RECT 12.545 4.810 12.715 5.355 ;
      RECT 13.265 4.810 13.435 5.355 ;
      RECT 13.985 4.810 14.155 5.140 ;
      RECT 14.705 4.810 14.875 5.140 ;
      RECT 15.425 4.810 15.595 5.140 ;
      RECT 16.145 4.810 16.315 5.355 ;
      RECT 16.865 4.810 17.035 5.140 ;
      RECT 19.025 4.810 19.195 5.140 ;
      RECT 19.745 4.810 19.915 5.355 ;
      RECT 20.465 4.810 20.635 5.355 ;
      RECT 21.185 4.810 21.355 5.140 ;
      RECT 21.905 4.810 22.075 5.140 ;
      RECT 22.625 4.810 22.795 5.140 ;
      RECT 23.345 4.810 23.515 5.355 ;
      RECT 24.065 4.810 24.235 5.140 ;
      RECT 26.225 4.810 26.395 5.140 ;
      RECT 26.945 4.810 27.115 5.355 ;
      RECT 28.385 4.810 28.555 5.355 ;
      RECT 30.545 4.810 30.715 5.355 ;
      RECT 0.000 5.355 31.740 5.525 ;
    LAYER met1 ;
      RECT 0.605 0.380 3.055 0.610 ;
      RECT 3.485 0.380 5.935 0.610 ;
      RECT 8.165 0.380 12.415 0.610 ;
      RECT 15.365 0.380 19.615 0.610 ;
      RECT 22.565 0.380 26.815 0.610 ;
      RECT 4.205 0.815 4.855 1.045 ;
      RECT 7.085 0.815 9.535 1.045 ;
      RECT 10.685 0.815 11.335 1.045 ;
      RECT 13.565 0.815 16.735 1.045 ;
      RECT 17.885 0.815 18.535 1.045 ;
      RECT 20.765 0.815 23.935 1.045 ;
      RECT 25.085 0.815 25.735 1.045 ;
      RECT 27.605 0.815 29.695 1.045 ;
      RECT 1.685 1.245 3.775 1.475 ;
      RECT 4.565 1.245 29.335 1.475 ;
      RECT 2.045 1.675 4.135 1.905 ;
      RECT 6.365 1.675 7.375 1.905 ;
      RECT 8.525 1.675 10.615 1.905 ;
      RECT 15.725 1.675 17.815 1.905 ;
      RECT 22.925 1.675 25.015 1.905 ;
      RECT 0.245 2.110 3.775 2.340 ;
      RECT 4.205 2.110 5.215 2.340 ;
      RECT 6.725 2.110 10.255 2.340 ;
      RECT 10.685 2.110 11.695 2.340 ;
      RECT 13.925 2.110 17.455 2.340 ;
      RECT 17.885 2.110 18.895 2.340 ;
      RECT 21.125 2.110 24.655 2.340 ;
      RECT 25.085 2.110 26.095 2.340 ;
      RECT 27.965 2.110 29.335 2.340 ;
      RECT 0.605 3.100 1.255 3.330 ;
      RECT 4.565 3.100 6.295 3.330 ;
      RECT 7.445 3.100 11.695 3.330 ;
      RECT 12.125 3.100 31.495 3.330 ;
      RECT 1.325 3.535 3.775 3.765 ;
      RECT 5.645 3.535 9.895 3.765 ;
      RECT 11.045 3.535 12.775 3.765 ;
      RECT 13.565 3.535 18.895 3.765 ;
      RECT 20.765 3.535 26.095 3.765 ;
      RECT 0.605 3.965 28.255 4.195 ;
      RECT 29.045 3.965 30.415 4.195 ;
      RECT 0.245 4.395 5.215 4.625 ;
      RECT 6.725 4.395 7.735 4.625 ;
      RECT 9.605 4.395 12.415 4.625 ;
      RECT 18.245 4.395 19.975 4.625 ;
      RECT 25.445 4.395 27.175 4.625 ;
      RECT 27.605 4.395 28.975 4.625 ;
      RECT 29.765 4.395 31.135 4.625 ;
      RECT 2.045 4.830 4.855 5.060 ;
      RECT 6.365 4.830 7.015 5.060 ;
      RECT 8.525 4.830 11.335 5.060 ;
      RECT 13.565 4.830 14.215 5.060 ;
      RECT 15.725 4.830 18.535 5.060 ;
      RECT 20.765 4.830 21.415 5.060 ;
      RECT 22.925 4.830 25.735 5.060 ;
  END
END sdynbank4_1

END LIBRARY
