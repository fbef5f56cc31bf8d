VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sa_xor2_1
  CLASS CORE ;
  FOREIGN sa_xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.548700 ;
    PORT
      LAYER li1 ;
        RECT 2.085 0.995 2.255 1.105 ;
        RECT 2.085 1.105 3.695 1.275 ;
        RECT 2.085 1.275 2.255 1.325 ;
        RECT 3.495 0.995 3.665 1.105 ;
        RECT 3.495 1.275 3.665 1.325 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.648700 ;
    PORT
      LAYER li1 ;
        RECT 1.605 0.995 1.775 1.615 ;
        RECT 4.295 0.995 4.465 1.105 ;
        RECT 4.295 1.105 4.475 1.275 ;
        RECT 4.295 1.275 4.465 1.325 ;
      LAYER mcon ;
        RECT 1.605 1.445 1.775 1.615 ;
        RECT 4.305 1.105 4.475 1.275 ;
      LAYER met1 ;
        RECT 1.545 1.415 1.835 1.460 ;
        RECT 1.545 1.460 4.460 1.600 ;
        RECT 1.545 1.600 1.835 1.645 ;
        RECT 4.275 1.045 4.505 1.335 ;
        RECT 4.275 1.335 4.460 1.460 ;
    END
  END B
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
        RECT 0.000 0.000 5.520 1.015 ;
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
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.634500 ;
    PORT
      LAYER li1 ;
        RECT 0.425 0.765 1.205 0.825 ;
        RECT 0.425 0.825 0.695 0.935 ;
        RECT 0.525 0.655 1.205 0.765 ;
        RECT 0.525 0.935 0.695 1.530 ;
        RECT 0.525 1.530 1.035 1.700 ;
        RECT 0.865 1.700 1.035 1.865 ;
        RECT 1.715 0.655 2.510 0.825 ;
      LAYER mcon ;
        RECT 1.035 0.655 1.205 0.825 ;
        RECT 1.715 0.655 1.885 0.825 ;
      LAYER met1 ;
        RECT 0.975 0.625 1.265 0.670 ;
        RECT 0.975 0.670 1.945 0.810 ;
        RECT 0.975 0.810 1.265 0.855 ;
        RECT 1.655 0.625 1.945 0.670 ;
        RECT 1.655 0.810 1.945 0.855 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 5.520 0.085 ;
        RECT 0.000 2.635 5.520 2.805 ;
        RECT 0.330 2.130 0.500 2.210 ;
        RECT 0.330 2.210 1.660 2.380 ;
        RECT 0.330 2.380 0.500 2.460 ;
        RECT 0.865 0.995 1.035 1.105 ;
        RECT 0.865 1.105 1.375 1.325 ;
        RECT 1.205 1.325 1.375 1.615 ;
        RECT 1.375 0.085 1.545 0.545 ;
        RECT 1.400 2.130 1.660 2.210 ;
        RECT 1.400 2.380 1.570 2.460 ;
        RECT 1.490 1.785 2.430 1.955 ;
        RECT 1.490 1.955 1.660 2.130 ;
        RECT 1.830 2.175 2.000 2.635 ;
        RECT 2.260 1.705 2.430 1.785 ;
        RECT 2.260 1.955 2.430 2.035 ;
        RECT 2.600 1.785 3.325 1.870 ;
        RECT 2.600 1.870 3.290 1.955 ;
        RECT 3.015 0.345 3.185 0.425 ;
        RECT 3.015 0.425 3.325 0.595 ;
        RECT 3.015 0.595 3.185 0.675 ;
        RECT 3.030 2.175 3.200 2.635 ;
        RECT 3.120 1.700 3.325 1.785 ;
        RECT 3.155 1.530 5.260 1.700 ;
        RECT 3.460 2.045 3.630 2.125 ;
        RECT 3.460 2.125 4.210 2.295 ;
        RECT 3.460 2.295 3.630 2.375 ;
        RECT 3.495 0.085 3.665 0.545 ;
        RECT 3.835 0.425 4.195 0.675 ;
        RECT 3.835 0.675 4.125 0.935 ;
        RECT 3.835 1.445 4.125 1.530 ;
        RECT 3.865 0.935 4.125 1.445 ;
        RECT 4.025 0.345 4.195 0.425 ;
        RECT 4.040 2.045 4.210 2.125 ;
        RECT 4.040 2.295 4.210 2.375 ;
        RECT 4.570 1.700 4.740 1.865 ;
        RECT 4.580 0.085 4.750 0.545 ;
        RECT 5.090 0.345 5.260 1.530 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 2.635 0.315 2.805 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 2.635 0.775 2.805 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 2.635 1.235 2.805 ;
        RECT 1.205 1.445 1.375 1.615 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 2.635 1.695 2.805 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 1.985 2.635 2.155 2.805 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.445 2.635 2.615 2.805 ;
        RECT 2.600 1.785 2.770 1.955 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 2.905 2.635 3.075 2.805 ;
        RECT 3.155 0.425 3.325 0.595 ;
        RECT 3.365 -0.085 3.535 0.085 ;
        RECT 3.365 2.635 3.535 2.805 ;
        RECT 3.825 -0.085 3.995 0.085 ;
        RECT 3.825 2.635 3.995 2.805 ;
        RECT 3.835 0.425 4.005 0.595 ;
        RECT 4.285 -0.085 4.455 0.085 ;
        RECT 4.285 2.635 4.455 2.805 ;
        RECT 4.745 -0.085 4.915 0.085 ;
        RECT 4.745 2.635 4.915 2.805 ;
        RECT 5.205 -0.085 5.375 0.085 ;
        RECT 5.205 2.635 5.375 2.805 ;
      LAYER met1 ;
        RECT 1.175 1.385 1.405 1.675 ;
        RECT 1.220 1.675 1.405 1.800 ;
        RECT 1.220 1.800 2.830 1.940 ;
        RECT 2.540 1.755 2.830 1.800 ;
        RECT 2.540 1.940 2.830 1.985 ;
        RECT 3.095 0.395 3.385 0.440 ;
        RECT 3.095 0.440 4.065 0.580 ;
        RECT 3.095 0.580 3.385 0.625 ;
        RECT 3.775 0.395 4.065 0.440 ;
        RECT 3.775 0.580 4.065 0.625 ;
  END
END sa_xor2_1
END LIBRARY
