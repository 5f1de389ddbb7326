# rtbuf_2: written by iris_weave.views.lef from build/gds/rtbuf_2.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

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

END LIBRARY
