# cfglat_1: written by iris_weave.views.lef from build/gds/cfglat_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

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

END LIBRARY
