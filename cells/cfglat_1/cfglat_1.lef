# cfglat_1: written by iris_weave.views.lef from build/gds/cfglat_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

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

END LIBRARY
