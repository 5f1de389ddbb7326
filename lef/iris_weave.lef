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
        RECT 0.755 0.410 0.925 2.060 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.475 0.780 1.645 1.345 ;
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
      RECT 2.915 0.410 3.085 1.095 ;
      RECT 6.515 0.410 6.685 1.095 ;
      RECT 7.595 0.410 7.765 1.690 ;
      RECT 2.195 0.765 2.365 1.095 ;
      RECT 7.235 0.765 7.405 1.095 ;
      RECT 3.635 0.780 3.805 1.345 ;
      RECT 4.355 0.780 4.525 1.345 ;
      RECT 5.795 0.780 5.965 1.345 ;
      RECT 6.155 0.780 6.325 1.690 ;
      RECT 7.955 0.780 8.125 1.345 ;
      RECT 8.675 0.780 8.845 1.345 ;
      RECT 10.115 0.780 10.285 1.345 ;
      RECT 2.195 1.265 2.365 2.060 ;
      RECT 2.915 1.265 3.085 1.690 ;
      RECT 6.515 1.265 6.685 1.690 ;
      RECT 7.235 1.265 7.405 1.690 ;
      RECT 1.115 1.980 1.285 2.635 ;
      RECT 3.995 1.980 4.165 2.635 ;
      RECT 5.435 1.980 5.605 2.635 ;
      RECT 8.315 1.980 8.485 2.635 ;
      RECT 10.475 1.980 10.645 2.635 ;
      RECT 0.000 2.635 11.040 2.805 ;
    LAYER met1 ;
      RECT 0.695 0.380 7.825 0.610 ;
      RECT 0.335 0.750 2.425 0.980 ;
      RECT 3.575 0.750 4.945 0.980 ;
      RECT 6.095 0.750 7.465 0.980 ;
      RECT 7.895 0.750 9.985 0.980 ;
      RECT 2.495 1.120 6.025 1.350 ;
      RECT 6.815 1.120 10.345 1.350 ;
      RECT 0.335 1.490 6.745 1.720 ;
      RECT 7.175 1.490 7.825 1.720 ;
      RECT 0.695 1.860 2.425 2.090 ;
  END
END c2mff_1

MACRO cfglat_1
  CLASS CORE ;
  FOREIGN cfglat_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.265 0.300 3.435 2.310 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.745 0.410 0.915 2.060 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.425 0.300 5.595 2.310 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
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
        RECT -0.190 1.305 6.170 2.910 ;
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
      RECT 1.105 0.085 1.275 0.630 ;
      RECT 4.705 0.085 4.875 0.630 ;
      RECT 0.385 0.300 0.555 2.310 ;
      RECT 2.545 0.300 2.715 2.310 ;
      RECT 3.985 0.300 4.155 2.310 ;
      RECT 2.905 0.410 3.075 1.095 ;
      RECT 1.465 0.765 1.635 1.095 ;
      RECT 2.185 0.780 2.355 1.345 ;
      RECT 4.345 0.780 4.515 1.345 ;
      RECT 5.065 0.780 5.235 1.345 ;
      RECT 1.465 1.265 1.635 2.060 ;
      RECT 2.905 1.265 3.075 1.690 ;
      RECT 1.105 1.980 1.275 2.635 ;
      RECT 4.705 1.980 4.875 2.635 ;
      RECT 0.000 2.635 5.980 2.805 ;
    LAYER met1 ;
      RECT 0.685 0.380 3.135 0.610 ;
      RECT 0.325 0.750 1.695 0.980 ;
      RECT 2.125 0.750 5.295 0.980 ;
      RECT 2.485 1.120 4.575 1.350 ;
      RECT 0.325 1.490 3.135 1.720 ;
      RECT 0.685 1.860 1.695 2.090 ;
  END
END cfglat_1

MACRO tgff_1
  CLASS CORE ;
  FOREIGN tgff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.040 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.755 0.780 0.925 1.345 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.715 0.300 4.885 2.310 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.875 0.300 7.045 2.310 ;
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
      RECT 2.555 0.085 2.725 0.630 ;
      RECT 6.155 0.085 6.325 0.630 ;
      RECT 9.755 0.085 9.925 0.630 ;
      RECT 0.395 0.300 0.565 2.310 ;
      RECT 1.835 0.300 2.005 2.310 ;
      RECT 3.995 0.300 4.165 2.310 ;
      RECT 5.435 0.300 5.605 2.310 ;
      RECT 7.595 0.300 7.765 2.310 ;
      RECT 8.315 0.300 8.485 2.310 ;
      RECT 10.475 0.300 10.645 2.310 ;
      RECT 1.475 0.410 1.645 1.690 ;
      RECT 4.355 0.410 4.525 1.095 ;
      RECT 6.515 0.410 6.685 1.345 ;
      RECT 10.115 0.410 10.285 1.345 ;
      RECT 2.915 0.765 3.085 1.095 ;
      RECT 7.955 0.765 8.125 1.095 ;
      RECT 9.395 0.765 9.565 1.095 ;
      RECT 3.275 0.780 3.445 2.060 ;
      RECT 3.635 0.780 3.805 1.345 ;
      RECT 5.795 0.780 5.965 1.345 ;
      RECT 7.235 0.780 7.405 2.060 ;
      RECT 8.675 0.780 8.845 1.345 ;
      RECT 9.035 0.780 9.205 1.690 ;
      RECT 2.915 1.265 3.085 1.690 ;
      RECT 4.355 1.265 4.525 2.060 ;
      RECT 7.955 1.265 8.125 1.690 ;
      RECT 9.395 1.265 9.565 2.060 ;
      RECT 1.115 1.980 1.285 2.635 ;
      RECT 2.555 1.980 2.725 2.635 ;
      RECT 6.155 1.980 6.325 2.635 ;
      RECT 9.755 1.980 9.925 2.635 ;
      RECT 0.000 2.635 11.040 2.805 ;
    LAYER met1 ;
      RECT 1.415 0.380 4.585 0.610 ;
      RECT 6.455 0.380 10.345 0.610 ;
      RECT 0.335 0.750 1.705 0.980 ;
      RECT 2.855 0.750 3.505 0.980 ;
      RECT 3.935 0.750 6.025 0.980 ;
      RECT 7.175 0.750 8.185 0.980 ;
      RECT 8.975 0.750 9.625 0.980 ;
      RECT 3.575 1.120 7.825 1.350 ;
      RECT 8.615 1.120 10.705 1.350 ;
      RECT 1.415 1.490 9.265 1.720 ;
      RECT 1.775 1.860 9.625 2.090 ;
  END
END tgff_1

END LIBRARY
