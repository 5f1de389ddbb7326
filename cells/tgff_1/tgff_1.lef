# tgff_1: written by iris_weave.views.lef from build/gds/tgff_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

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
