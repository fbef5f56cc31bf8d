VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sa_xor2_1
  CLASS CORE ;
  FOREIGN sa_xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.460500 ;
    PORT
      LAYER li1 ;
        RECT 0.380 0.995 0.550 1.075 ;
        RECT 0.380 1.075 0.735 1.245 ;
        RECT 0.380 1.245 0.550 1.325 ;
        RECT 1.750 1.105 2.340 1.275 ;
        RECT 2.170 0.995 2.340 1.105 ;
        RECT 2.170 1.275 2.340 1.325 ;
      LAYER mcon ;
        RECT 0.565 1.075 0.735 1.245 ;
        RECT 1.750 1.105 1.920 1.275 ;
      LAYER met1 ;
        RECT 0.505 1.045 0.795 1.090 ;
        RECT 0.505 1.090 0.955 1.120 ;
        RECT 0.505 1.120 1.980 1.260 ;
        RECT 0.505 1.260 0.795 1.275 ;
        RECT 1.690 1.075 1.980 1.120 ;
        RECT 1.690 1.260 1.980 1.305 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.460500 ;
    PORT
      LAYER li1 ;
        RECT 1.275 0.765 1.445 1.325 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.220 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.410 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.220 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.548550 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.655 1.105 0.825 ;
        RECT 0.935 0.825 1.105 1.615 ;
        RECT 1.355 1.530 3.075 1.700 ;
        RECT 2.825 0.345 2.995 0.655 ;
        RECT 2.825 0.655 3.075 0.825 ;
        RECT 2.825 1.700 2.995 1.865 ;
      LAYER mcon ;
        RECT 0.935 1.445 1.105 1.615 ;
        RECT 1.355 1.530 1.525 1.700 ;
        RECT 2.905 0.655 3.075 0.825 ;
        RECT 2.905 1.530 3.075 1.700 ;
      LAYER met1 ;
        RECT 0.875 1.415 1.165 1.460 ;
        RECT 0.875 1.460 1.510 1.470 ;
        RECT 0.875 1.470 1.555 1.600 ;
        RECT 0.875 1.600 1.165 1.645 ;
        RECT 1.325 1.600 1.555 1.760 ;
        RECT 2.875 0.595 3.105 0.885 ;
        RECT 2.875 1.470 3.105 1.760 ;
        RECT 2.920 0.885 3.060 1.470 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 3.220 0.085 ;
        RECT 0.000 2.635 3.220 2.805 ;
        RECT 0.145 1.530 0.735 1.700 ;
        RECT 0.225 2.175 0.395 2.635 ;
        RECT 0.565 1.700 0.735 1.785 ;
        RECT 0.565 1.785 1.185 1.955 ;
        RECT 1.015 1.955 1.185 2.120 ;
        RECT 1.275 0.085 1.445 0.545 ;
        RECT 1.535 1.875 1.705 1.955 ;
        RECT 1.535 1.955 1.795 2.125 ;
        RECT 1.535 2.125 1.705 2.205 ;
        RECT 1.965 0.345 2.135 0.655 ;
        RECT 1.965 0.655 2.225 0.825 ;
        RECT 1.965 2.175 2.135 2.635 ;
        RECT 2.305 1.955 2.565 2.125 ;
        RECT 2.395 0.085 2.565 0.545 ;
        RECT 2.395 1.875 2.565 1.955 ;
        RECT 2.395 2.125 2.565 2.205 ;
        RECT 2.510 1.020 2.820 1.190 ;
        RECT 2.650 0.995 2.820 1.020 ;
        RECT 2.650 1.190 2.820 1.325 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 1.530 0.315 1.700 ;
        RECT 0.145 2.635 0.315 2.805 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 2.635 0.775 2.805 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 2.635 1.235 2.805 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 2.635 1.695 2.805 ;
        RECT 1.625 1.955 1.795 2.125 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 1.985 2.635 2.155 2.805 ;
        RECT 2.055 0.655 2.225 0.825 ;
        RECT 2.305 1.955 2.475 2.125 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.445 2.635 2.615 2.805 ;
        RECT 2.510 1.020 2.680 1.190 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 2.905 2.635 3.075 2.805 ;
      LAYER met1 ;
        RECT 0.115 1.470 0.345 1.760 ;
        RECT 0.160 0.695 0.955 0.835 ;
        RECT 0.160 0.835 0.300 1.470 ;
        RECT 0.815 0.440 2.140 0.580 ;
        RECT 0.815 0.580 0.955 0.695 ;
        RECT 1.565 1.925 1.855 1.970 ;
        RECT 1.565 1.970 2.535 2.110 ;
        RECT 1.565 2.110 1.855 2.155 ;
        RECT 1.995 0.580 2.140 0.625 ;
        RECT 1.995 0.625 2.285 0.670 ;
        RECT 1.995 0.670 2.325 0.695 ;
        RECT 1.995 0.695 2.665 0.835 ;
        RECT 1.995 0.835 2.285 0.855 ;
        RECT 2.245 1.925 2.535 1.970 ;
        RECT 2.245 2.110 2.535 2.155 ;
        RECT 2.480 0.835 2.665 0.960 ;
        RECT 2.480 0.960 2.710 1.250 ;
  END
END sa_xor2_1
END LIBRARY
