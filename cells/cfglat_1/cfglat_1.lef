# cfglat_1: written by iris_weave.views.lef from build/gds/cfglat_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cfglat_1
  CLASS CORE ;
  FOREIGN cfglat_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.495 0.255 1.665 0.335 ;
        RECT 1.495 0.335 1.680 0.425 ;
        RECT 1.425 0.425 1.680 0.595 ;
        RECT 1.425 0.595 1.595 1.530 ;
        RECT 1.380 1.530 1.710 1.700 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 2.050 1.195 2.220 1.525 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.275 0.255 3.445 0.425 ;
        RECT 3.275 0.425 3.490 0.595 ;
        RECT 3.320 0.595 3.490 0.765 ;
        RECT 3.320 0.765 3.560 0.850 ;
        RECT 3.320 0.850 3.585 0.935 ;
        RECT 3.390 0.935 3.585 1.020 ;
        RECT 3.415 1.020 3.585 1.700 ;
        RECT 3.380 1.700 3.585 1.785 ;
        RECT 3.345 1.785 3.585 1.870 ;
        RECT 3.345 1.870 3.550 1.955 ;
        RECT 3.320 1.955 3.515 2.095 ;
        RECT 3.275 2.095 3.515 2.125 ;
        RECT 3.275 2.125 3.490 2.345 ;
        RECT 3.275 2.345 3.445 2.425 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 1.755 -0.085 1.925 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.680 0.085 ;
      RECT 0.575 0.085 0.905 0.465 ;
      RECT 2.775 0.085 3.105 0.465 ;
      RECT 0.235 0.255 0.405 0.335 ;
      RECT 1.075 0.255 1.245 0.680 ;
      RECT 2.015 0.255 2.185 0.335 ;
      RECT 2.435 0.255 2.605 0.335 ;
      RECT 0.165 0.335 0.405 0.425 ;
      RECT 1.910 0.335 2.185 0.425 ;
      RECT 2.400 0.335 2.605 0.585 ;
      RECT 0.155 0.425 0.405 0.585 ;
      RECT 1.875 0.425 2.185 0.510 ;
      RECT 1.860 0.510 2.185 0.585 ;
      RECT 0.155 0.585 0.335 0.595 ;
      RECT 1.860 0.585 2.080 0.595 ;
      RECT 2.400 0.585 2.570 2.040 ;
      RECT 0.155 0.595 0.325 0.680 ;
      RECT 1.860 0.595 2.045 0.680 ;
      RECT 0.130 0.680 0.325 0.850 ;
      RECT 0.690 0.680 1.245 0.765 ;
      RECT 1.840 0.680 2.030 0.765 ;
      RECT 0.585 0.765 1.245 0.850 ;
      RECT 1.770 0.765 2.030 0.850 ;
      RECT 0.130 0.850 0.300 1.530 ;
      RECT 0.585 0.850 0.860 0.935 ;
      RECT 1.770 0.850 2.010 0.935 ;
      RECT 2.750 0.850 2.920 0.935 ;
      RECT 0.585 0.935 0.755 1.020 ;
      RECT 1.770 0.935 1.940 1.020 ;
      RECT 2.750 0.935 2.955 1.020 ;
      RECT 0.515 1.020 0.755 1.075 ;
      RECT 2.750 1.020 3.025 1.105 ;
      RECT 0.480 1.075 0.755 1.190 ;
      RECT 2.785 1.105 3.200 1.110 ;
      RECT 2.785 1.110 3.235 1.190 ;
      RECT 0.480 1.190 0.720 1.440 ;
      RECT 2.855 1.190 3.235 1.275 ;
      RECT 3.030 1.275 3.235 1.360 ;
      RECT 0.970 1.280 1.140 1.360 ;
      RECT 0.900 1.360 1.140 1.530 ;
      RECT 3.065 1.360 3.235 1.440 ;
      RECT 0.550 1.440 0.720 1.785 ;
      RECT 0.130 1.530 0.325 1.615 ;
      RECT 0.970 1.530 1.140 1.610 ;
      RECT 0.130 1.615 0.335 1.700 ;
      RECT 0.155 1.700 0.335 1.785 ;
      RECT 0.165 1.785 0.335 2.095 ;
      RECT 0.550 1.785 1.210 1.870 ;
      RECT 0.550 1.870 1.245 1.955 ;
      RECT 1.040 1.955 1.245 2.040 ;
      RECT 1.075 2.040 1.245 2.425 ;
      RECT 2.400 2.040 2.605 2.210 ;
      RECT 0.165 2.095 0.405 2.295 ;
      RECT 0.575 2.175 0.905 2.635 ;
      RECT 2.775 2.175 3.105 2.635 ;
      RECT 2.435 2.210 2.605 2.425 ;
      RECT 0.235 2.295 0.405 2.425 ;
      RECT 0.000 2.635 3.680 2.805 ;
    LAYER met1 ;
      RECT 0.070 0.820 0.360 0.865 ;
      RECT 1.710 0.820 2.000 0.865 ;
      RECT 2.690 0.820 2.980 0.865 ;
      RECT 0.070 0.865 2.980 1.005 ;
      RECT 0.070 1.005 0.360 1.050 ;
      RECT 1.710 1.005 2.000 1.050 ;
      RECT 2.690 1.005 2.980 1.050 ;
      RECT 0.070 1.330 0.360 1.375 ;
      RECT 0.840 1.330 1.130 1.375 ;
      RECT 0.070 1.375 1.130 1.515 ;
      RECT 0.070 1.515 0.360 1.560 ;
      RECT 0.840 1.515 1.130 1.560 ;
  END
END cfglat_1

END LIBRARY
