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
        RECT 2.905 0.765 3.075 1.095 ;
        RECT 0.745 0.845 0.915 1.445 ;
        RECT 1.465 1.265 1.635 2.310 ;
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
      RECT 1.465 0.410 1.635 1.095 ;
      RECT 2.185 0.410 2.355 1.445 ;
      RECT 5.065 0.410 5.235 1.445 ;
      RECT 4.345 0.845 4.515 1.445 ;
      RECT 2.905 1.265 3.075 1.875 ;
      RECT 1.105 1.980 1.275 2.635 ;
      RECT 4.705 1.980 4.875 2.635 ;
      RECT 0.000 2.635 5.980 2.805 ;
    LAYER met1 ;
      RECT 0.325 0.380 1.695 0.610 ;
      RECT 2.125 0.380 5.295 0.610 ;
      RECT 0.685 0.815 3.135 1.045 ;
      RECT 0.685 1.245 1.695 1.475 ;
      RECT 2.485 1.245 4.575 1.475 ;
      RECT 0.325 1.675 3.135 1.905 ;
  END
END cfglat_1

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
