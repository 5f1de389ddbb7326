# sbpass_1: written by iris_weave.views.lef from build/gds/sbpass_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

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

END LIBRARY
