# c2mff_1: written by iris_weave.views.lef from build/gds/c2mff_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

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

END LIBRARY
