# iris_weave: written by iris_weave.views.lef from build/gds/<cell>.gds.
# Read after the kit's tech LEF (sky130_fd_sc_hd__nom.tlef), which defines
# the layers, the vias and SITE unithd.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE iris_weave_dbl
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.460 BY 5.440 ;
END iris_weave_dbl

MACRO c2mff_1
  CLASS CORE ;
  FOREIGN c2mff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.040 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.755 0.410 0.925 1.445 ;
        RECT 2.915 0.410 3.085 1.095 ;
        RECT 6.515 0.410 6.685 1.095 ;
        RECT 7.595 0.410 7.765 1.445 ;
        RECT 2.195 1.265 2.365 1.875 ;
        RECT 7.235 1.265 7.405 1.875 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.475 0.845 1.645 1.875 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.035 0.300 9.205 2.310 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.040 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 5.435 -0.085 5.605 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 11.230 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 11.040 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 11.040 0.085 ;
      RECT 1.115 0.085 1.285 0.630 ;
      RECT 3.995 0.085 4.165 0.630 ;
      RECT 5.435 0.085 5.605 0.630 ;
      RECT 8.315 0.085 8.485 0.630 ;
      RECT 10.475 0.085 10.645 0.630 ;
      RECT 0.395 0.300 0.565 2.310 ;
      RECT 2.555 0.300 2.725 2.310 ;
      RECT 4.715 0.300 4.885 2.310 ;
      RECT 6.875 0.300 7.045 2.310 ;
      RECT 9.755 0.300 9.925 2.310 ;
      RECT 2.195 0.765 2.365 1.095 ;
      RECT 7.235 0.765 7.405 1.095 ;
      RECT 3.635 0.845 3.805 1.445 ;
      RECT 4.355 0.845 4.525 1.875 ;
      RECT 5.795 0.845 5.965 1.875 ;
      RECT 6.155 0.845 6.325 2.310 ;
      RECT 7.955 0.845 8.125 1.445 ;
      RECT 8.675 0.845 8.845 1.445 ;
      RECT 10.115 0.845 10.285 1.875 ;
      RECT 2.915 1.265 3.085 2.310 ;
      RECT 6.515 1.265 6.685 2.310 ;
      RECT 1.115 1.980 1.285 2.635 ;
      RECT 3.995 1.980 4.165 2.635 ;
      RECT 5.435 1.980 5.605 2.635 ;
      RECT 8.315 1.980 8.485 2.635 ;
      RECT 10.475 1.980 10.645 2.635 ;
      RECT 0.000 2.635 11.040 2.805 ;
    LAYER met1 ;
      RECT 0.695 0.380 7.825 0.610 ;
      RECT 0.335 0.815 2.425 1.045 ;
      RECT 3.575 0.815 4.945 1.045 ;
      RECT 6.095 0.815 7.465 1.045 ;
      RECT 7.895 0.815 9.985 1.045 ;
      RECT 0.695 1.245 2.425 1.475 ;
      RECT 7.175 1.245 7.825 1.475 ;
      RECT 2.495 1.675 6.025 1.905 ;
      RECT 6.815 1.675 10.345 1.905 ;
      RECT 0.335 2.110 6.745 2.340 ;
  END
END c2mff_1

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

MACRO cfglat_1
  CLASS CORE ;
  FOREIGN cfglat_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.430 1.025 0.600 1.360 ;
        RECT 1.305 1.280 1.475 1.360 ;
        RECT 0.430 1.360 1.475 1.530 ;
        RECT 1.305 1.530 1.475 1.610 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 2.795 1.020 3.125 1.190 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.095 0.255 5.265 0.425 ;
        RECT 5.095 0.425 5.400 0.595 ;
        RECT 5.230 0.595 5.400 2.095 ;
        RECT 5.095 2.095 5.400 2.345 ;
        RECT 5.095 2.345 5.265 2.425 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 2.675 -0.085 2.845 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 5.710 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.520 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.520 0.085 ;
      RECT 0.595 0.085 0.925 0.465 ;
      RECT 2.795 0.085 3.125 0.465 ;
      RECT 4.595 0.085 4.925 0.465 ;
      RECT 0.255 0.255 0.425 0.335 ;
      RECT 1.695 0.255 1.865 0.335 ;
      RECT 4.255 0.255 4.425 1.075 ;
      RECT 0.085 0.335 0.425 0.595 ;
      RECT 1.655 0.335 1.865 0.680 ;
      RECT 0.085 0.595 0.460 0.680 ;
      RECT 0.085 0.680 1.475 0.850 ;
      RECT 1.655 0.680 4.070 0.850 ;
      RECT 0.085 0.850 0.255 2.095 ;
      RECT 1.305 0.850 1.475 1.100 ;
      RECT 1.655 0.850 1.825 2.095 ;
      RECT 3.900 0.850 4.070 1.270 ;
      RECT 4.885 0.995 5.055 1.075 ;
      RECT 4.255 1.075 5.055 1.245 ;
      RECT 3.405 1.195 3.575 1.360 ;
      RECT 4.255 1.245 4.425 1.615 ;
      RECT 4.885 1.245 5.055 1.325 ;
      RECT 2.010 1.280 2.180 1.360 ;
      RECT 2.010 1.360 3.575 1.530 ;
      RECT 2.010 1.530 2.180 1.610 ;
      RECT 3.825 1.615 4.425 1.785 ;
      RECT 4.255 1.785 4.425 2.425 ;
      RECT 0.085 2.095 0.425 2.345 ;
      RECT 1.655 2.095 1.865 2.345 ;
      RECT 0.595 2.175 0.925 2.635 ;
      RECT 4.595 2.175 4.925 2.635 ;
      RECT 0.255 2.345 0.425 2.425 ;
      RECT 1.695 2.345 1.865 2.425 ;
      RECT 0.000 2.635 5.520 2.805 ;
  END
END cfglat_1

MACRO lut2_1
  CLASS CORE ;
  FOREIGN lut2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 5.440 ;
  SYMMETRY X Y ;
  SITE iris_weave_dbl ;
  PIN C0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.825 0.300 1.995 2.310 ;
    END
  END C0
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.385 0.300 0.555 2.310 ;
    END
  END C1
  PIN C2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.985 0.300 4.155 2.310 ;
    END
  END C2
  PIN C3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.545 0.300 2.715 2.310 ;
    END
  END C3
  PIN A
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
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.745 3.565 0.915 5.030 ;
        RECT 2.185 3.565 2.355 4.175 ;
        RECT 2.905 4.345 3.075 5.030 ;
    END
  END B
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
END lut2_1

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

MACRO rtbuf_2
  CLASS CORE ;
  FOREIGN rtbuf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.245 0.845 4.415 1.445 ;
    END
  END A
  PIN TE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.645 0.410 0.815 1.445 ;
        RECT 1.365 0.765 1.535 1.095 ;
        RECT 3.525 0.765 3.695 1.095 ;
    END
  END TE
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.300 2.615 2.310 ;
    END
  END Z
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 2.445 -0.085 2.615 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 5.250 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.060 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.060 0.085 ;
      RECT 1.005 0.085 1.175 0.630 ;
      RECT 3.885 0.085 4.055 0.630 ;
      RECT 0.285 0.300 0.455 2.310 ;
      RECT 4.605 0.300 4.775 2.310 ;
      RECT 2.085 0.410 2.255 1.445 ;
      RECT 2.805 0.410 2.975 1.445 ;
      RECT 1.365 1.265 1.535 1.875 ;
      RECT 3.525 1.265 3.695 1.875 ;
      RECT 1.005 1.980 1.175 2.635 ;
      RECT 3.885 1.980 4.055 2.635 ;
      RECT 0.000 2.635 5.060 2.805 ;
    LAYER met1 ;
      RECT 2.025 0.380 4.835 0.610 ;
      RECT 0.585 0.815 3.755 1.045 ;
      RECT 0.225 1.245 3.755 1.475 ;
  END
END rtbuf_2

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

MACRO sbpass_1
  CLASS CORE ;
  FOREIGN sbpass_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.820 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN T0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.665 0.300 1.835 2.435 ;
        RECT 3.105 0.300 3.275 2.435 ;
        RECT 4.545 0.300 4.715 2.435 ;
        RECT 5.985 0.300 6.155 2.435 ;
        RECT 7.425 0.300 7.595 2.435 ;
    END
  END T0
  PIN T1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.385 0.300 2.555 2.435 ;
        RECT 3.825 0.300 3.995 2.435 ;
        RECT 5.265 0.300 5.435 2.435 ;
        RECT 6.705 0.300 6.875 2.435 ;
    END
  END T1
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.585 0.410 0.755 1.445 ;
        RECT 2.025 0.765 2.195 1.095 ;
        RECT 2.745 0.765 2.915 1.095 ;
        RECT 3.465 0.765 3.635 1.095 ;
        RECT 4.185 0.765 4.355 1.095 ;
        RECT 4.905 0.765 5.075 1.095 ;
        RECT 5.625 0.765 5.795 1.095 ;
        RECT 6.345 0.765 6.515 1.095 ;
        RECT 7.065 0.765 7.235 1.095 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.820 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 3.825 -0.085 3.995 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 8.010 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 7.820 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 7.820 0.085 ;
      RECT 0.945 0.085 1.115 0.630 ;
      RECT 0.225 0.300 0.395 2.435 ;
      RECT 2.025 1.265 2.195 1.875 ;
      RECT 2.745 1.265 2.915 1.875 ;
      RECT 3.465 1.265 3.635 1.875 ;
      RECT 4.185 1.265 4.355 1.875 ;
      RECT 4.905 1.265 5.075 1.875 ;
      RECT 5.625 1.265 5.795 1.875 ;
      RECT 6.345 1.265 6.515 1.875 ;
      RECT 7.065 1.265 7.235 1.875 ;
      RECT 0.945 1.765 1.115 2.635 ;
      RECT 0.000 2.635 7.820 2.805 ;
    LAYER met1 ;
      RECT 1.605 0.380 7.655 0.610 ;
      RECT 0.525 0.815 7.295 1.045 ;
      RECT 0.165 1.245 7.295 1.475 ;
      RECT 2.325 1.675 6.935 1.905 ;
  END
END sbpass_1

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

MACRO tgff_1
  CLASS CORE ;
  FOREIGN tgff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.500 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 4.945 0.845 5.115 1.445 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.265 0.300 0.435 2.310 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.065 0.300 11.235 2.310 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.500 0.240 ;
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
        RECT -0.190 1.305 11.690 2.910 ;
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
      RECT 3.145 0.085 3.315 0.630 ;
      RECT 5.305 0.085 5.475 0.630 ;
      RECT 8.905 0.085 9.075 0.630 ;
      RECT 10.345 0.085 10.515 0.630 ;
      RECT 0.985 0.300 1.155 2.310 ;
      RECT 1.705 0.300 1.875 2.310 ;
      RECT 3.865 0.300 4.035 2.310 ;
      RECT 4.585 0.300 4.755 2.310 ;
      RECT 6.025 0.300 6.195 2.310 ;
      RECT 6.745 0.300 6.915 2.310 ;
      RECT 7.465 0.300 7.635 2.310 ;
      RECT 9.625 0.300 9.795 2.310 ;
      RECT 2.065 0.410 2.235 1.445 ;
      RECT 7.825 0.410 7.995 1.445 ;
      RECT 0.625 0.765 0.795 1.095 ;
      RECT 2.785 0.765 2.955 1.095 ;
      RECT 7.105 0.765 7.275 1.095 ;
      RECT 8.545 0.765 8.715 1.095 ;
      RECT 1.345 0.845 1.515 1.445 ;
      RECT 3.505 0.845 3.675 1.445 ;
      RECT 5.665 0.845 5.835 2.310 ;
      RECT 6.385 0.845 6.555 1.875 ;
      RECT 8.905 0.845 9.075 1.445 ;
      RECT 9.265 0.845 9.435 2.310 ;
      RECT 10.705 0.845 10.875 2.310 ;
      RECT 0.625 1.265 0.795 1.875 ;
      RECT 2.785 1.265 2.955 1.875 ;
      RECT 7.105 1.265 7.275 1.875 ;
      RECT 8.545 1.265 8.715 1.875 ;
      RECT 3.145 1.980 3.315 2.635 ;
      RECT 5.305 1.980 5.475 2.635 ;
      RECT 8.905 1.980 9.075 2.635 ;
      RECT 10.345 1.980 10.515 2.635 ;
      RECT 0.000 2.635 11.500 2.805 ;
    LAYER met1 ;
      RECT 2.005 0.380 6.975 0.610 ;
      RECT 7.765 0.380 9.855 0.610 ;
      RECT 0.565 0.815 1.575 1.045 ;
      RECT 2.725 0.815 4.095 1.045 ;
      RECT 6.325 0.815 7.335 1.045 ;
      RECT 8.485 0.815 9.135 1.045 ;
      RECT 1.285 1.245 9.135 1.475 ;
      RECT 0.565 1.675 8.775 1.905 ;
      RECT 0.925 2.110 5.895 2.340 ;
      RECT 7.405 2.110 10.935 2.340 ;
  END
END tgff_1

END LIBRARY
