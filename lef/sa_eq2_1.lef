VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sa_eq2_1
  CLASS CORE ;
  FOREIGN sa_eq2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.740 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.369000 ;
    PORT
      LAYER li1 ;
        RECT 6.795 0.995 6.965 1.105 ;
        RECT 6.795 1.105 7.045 1.275 ;
        RECT 6.795 1.275 6.965 1.325 ;
    END
  END A1
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.369000 ;
    PORT
      LAYER li1 ;
        RECT 1.695 1.105 1.945 1.275 ;
        RECT 1.775 0.995 1.945 1.105 ;
        RECT 1.775 1.275 1.945 1.325 ;
    END
  END A0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.369000 ;
    PORT
      LAYER li1 ;
        RECT 5.900 0.995 6.070 1.105 ;
        RECT 5.900 1.105 6.625 1.275 ;
        RECT 5.900 1.275 6.070 1.325 ;
        RECT 6.455 1.275 6.625 1.530 ;
        RECT 6.455 1.530 6.885 1.700 ;
        RECT 7.305 1.445 7.860 1.530 ;
        RECT 7.305 1.530 7.745 1.615 ;
        RECT 7.575 1.360 7.860 1.445 ;
        RECT 7.690 0.995 7.860 1.360 ;
      LAYER mcon ;
        RECT 6.715 1.530 6.885 1.700 ;
        RECT 7.305 1.445 7.475 1.615 ;
      LAYER met1 ;
        RECT 6.655 1.500 6.945 1.545 ;
        RECT 6.655 1.545 7.535 1.645 ;
        RECT 6.655 1.645 7.300 1.685 ;
        RECT 6.655 1.685 6.945 1.730 ;
        RECT 7.160 1.460 7.535 1.545 ;
        RECT 7.245 1.415 7.535 1.460 ;
    END
  END B1
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.369000 ;
    PORT
      LAYER li1 ;
        RECT 0.880 0.995 1.050 1.360 ;
        RECT 0.880 1.360 1.165 1.445 ;
        RECT 0.880 1.445 1.435 1.530 ;
        RECT 0.995 1.530 1.435 1.615 ;
        RECT 1.855 1.530 2.285 1.700 ;
        RECT 2.115 1.105 2.840 1.275 ;
        RECT 2.115 1.275 2.285 1.530 ;
        RECT 2.670 0.995 2.840 1.105 ;
        RECT 2.670 1.275 2.840 1.325 ;
      LAYER mcon ;
        RECT 1.265 1.445 1.435 1.615 ;
        RECT 1.855 1.530 2.025 1.700 ;
      LAYER met1 ;
        RECT 1.205 1.415 1.495 1.460 ;
        RECT 1.205 1.460 1.580 1.545 ;
        RECT 1.205 1.545 2.085 1.645 ;
        RECT 1.440 1.645 2.085 1.685 ;
        RECT 1.795 1.500 2.085 1.545 ;
        RECT 1.795 1.685 2.085 1.730 ;
    END
  END B0
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.740 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.740 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 8.930 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 8.740 2.960 ;
    END
  END VPWR
  PIN EQ
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.609500 ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.445 3.640 1.530 ;
        RECT 3.365 1.530 4.195 1.615 ;
        RECT 3.470 0.655 3.855 0.825 ;
        RECT 3.470 0.825 3.640 1.445 ;
        RECT 3.470 1.615 4.195 1.700 ;
        RECT 4.025 1.700 4.195 1.865 ;
        RECT 4.365 0.655 4.795 0.825 ;
      LAYER mcon ;
        RECT 3.685 0.655 3.855 0.825 ;
        RECT 4.365 0.655 4.535 0.825 ;
      LAYER met1 ;
        RECT 3.625 0.625 3.915 0.670 ;
        RECT 3.625 0.670 4.595 0.810 ;
        RECT 3.625 0.810 3.915 0.855 ;
        RECT 4.305 0.625 4.595 0.670 ;
        RECT 4.305 0.810 4.595 0.855 ;
    END
  END EQ
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 8.740 0.085 ;
        RECT 0.000 2.635 8.740 2.805 ;
        RECT 0.145 0.510 0.395 0.680 ;
        RECT 0.225 0.345 0.395 0.510 ;
        RECT 0.225 1.815 0.395 1.895 ;
        RECT 0.225 1.895 0.485 2.065 ;
        RECT 0.225 2.065 0.395 2.145 ;
        RECT 0.400 0.995 0.710 1.190 ;
        RECT 0.400 1.190 0.570 1.325 ;
        RECT 0.540 0.850 0.710 0.995 ;
        RECT 0.655 0.085 0.825 0.545 ;
        RECT 0.655 1.705 0.825 1.785 ;
        RECT 0.655 1.785 1.595 1.790 ;
        RECT 0.655 1.790 1.685 1.955 ;
        RECT 0.655 1.955 0.825 2.035 ;
        RECT 0.995 0.510 1.255 0.680 ;
        RECT 0.995 0.680 1.165 0.765 ;
        RECT 1.085 0.345 1.255 0.510 ;
        RECT 1.085 2.175 1.255 2.635 ;
        RECT 1.425 1.955 1.685 2.040 ;
        RECT 1.515 0.085 1.685 0.545 ;
        RECT 1.515 2.040 1.685 2.120 ;
        RECT 1.985 0.425 2.655 0.595 ;
        RECT 2.035 0.345 2.205 0.425 ;
        RECT 2.035 0.595 2.205 0.675 ;
        RECT 2.035 2.175 2.205 2.635 ;
        RECT 2.485 0.595 2.655 0.765 ;
        RECT 2.485 1.530 2.995 1.700 ;
        RECT 2.825 0.085 2.995 0.545 ;
        RECT 2.825 1.700 2.995 2.145 ;
        RECT 3.595 2.045 3.765 2.125 ;
        RECT 3.595 2.125 4.375 2.295 ;
        RECT 3.595 2.295 3.765 2.375 ;
        RECT 3.810 0.995 3.980 1.105 ;
        RECT 3.810 1.105 3.995 1.275 ;
        RECT 3.810 1.275 3.980 1.325 ;
        RECT 4.025 0.085 4.195 0.545 ;
        RECT 4.545 2.175 4.715 2.635 ;
        RECT 4.665 1.105 5.575 1.275 ;
        RECT 4.700 0.995 4.870 1.105 ;
        RECT 4.700 1.275 4.870 1.325 ;
        RECT 4.885 2.125 5.145 2.295 ;
        RECT 4.975 0.085 5.145 0.545 ;
        RECT 4.975 2.045 5.145 2.125 ;
        RECT 4.975 2.295 5.145 2.375 ;
        RECT 5.405 0.595 5.575 1.105 ;
        RECT 5.745 0.085 5.915 0.545 ;
        RECT 5.745 1.530 6.255 1.700 ;
        RECT 5.745 1.700 5.915 2.145 ;
        RECT 6.085 0.425 6.755 0.765 ;
        RECT 6.535 0.345 6.705 0.425 ;
        RECT 6.535 2.175 6.705 2.635 ;
        RECT 7.055 0.085 7.225 0.545 ;
        RECT 7.055 1.790 8.085 1.955 ;
        RECT 7.055 1.955 7.315 2.040 ;
        RECT 7.055 2.040 7.225 2.120 ;
        RECT 7.145 1.785 8.085 1.790 ;
        RECT 7.485 0.345 7.655 0.510 ;
        RECT 7.485 0.510 7.745 0.680 ;
        RECT 7.485 2.175 7.655 2.635 ;
        RECT 7.575 0.680 7.745 0.765 ;
        RECT 7.915 0.085 8.085 0.545 ;
        RECT 7.915 1.705 8.085 1.785 ;
        RECT 7.915 1.955 8.085 2.035 ;
        RECT 8.030 0.850 8.200 0.995 ;
        RECT 8.030 0.995 8.340 1.190 ;
        RECT 8.170 1.190 8.340 1.325 ;
        RECT 8.255 1.895 8.515 2.065 ;
        RECT 8.345 0.345 8.515 0.510 ;
        RECT 8.345 0.510 8.595 0.680 ;
        RECT 8.345 1.815 8.515 1.895 ;
        RECT 8.345 2.065 8.515 2.145 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 0.510 0.315 0.680 ;
        RECT 0.145 2.635 0.315 2.805 ;
        RECT 0.315 1.895 0.485 2.065 ;
        RECT 0.540 0.850 0.710 1.020 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 2.635 0.775 2.805 ;
        RECT 0.995 0.595 1.165 0.765 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 2.635 1.235 2.805 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 2.635 1.695 2.805 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 1.985 2.635 2.155 2.805 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.445 2.635 2.615 2.805 ;
        RECT 2.485 0.595 2.655 0.765 ;
        RECT 2.485 1.530 2.655 1.700 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 2.905 2.635 3.075 2.805 ;
        RECT 3.365 -0.085 3.535 0.085 ;
        RECT 3.365 2.635 3.535 2.805 ;
        RECT 3.825 -0.085 3.995 0.085 ;
        RECT 3.825 1.105 3.995 1.275 ;
        RECT 3.825 2.635 3.995 2.805 ;
        RECT 4.205 2.125 4.375 2.295 ;
        RECT 4.285 -0.085 4.455 0.085 ;
        RECT 4.285 2.635 4.455 2.805 ;
        RECT 4.745 -0.085 4.915 0.085 ;
        RECT 4.745 2.635 4.915 2.805 ;
        RECT 4.885 2.125 5.055 2.295 ;
        RECT 5.205 -0.085 5.375 0.085 ;
        RECT 5.205 2.635 5.375 2.805 ;
        RECT 5.405 0.595 5.575 0.765 ;
        RECT 5.665 -0.085 5.835 0.085 ;
        RECT 5.665 2.635 5.835 2.805 ;
        RECT 6.085 0.595 6.255 0.765 ;
        RECT 6.085 1.530 6.255 1.700 ;
        RECT 6.125 -0.085 6.295 0.085 ;
        RECT 6.125 2.635 6.295 2.805 ;
        RECT 6.585 -0.085 6.755 0.085 ;
        RECT 6.585 2.635 6.755 2.805 ;
        RECT 7.045 -0.085 7.215 0.085 ;
        RECT 7.045 2.635 7.215 2.805 ;
        RECT 7.505 -0.085 7.675 0.085 ;
        RECT 7.505 2.635 7.675 2.805 ;
        RECT 7.575 0.595 7.745 0.765 ;
        RECT 7.965 -0.085 8.135 0.085 ;
        RECT 7.965 2.635 8.135 2.805 ;
        RECT 8.030 0.850 8.200 1.020 ;
        RECT 8.255 1.895 8.425 2.065 ;
        RECT 8.425 -0.085 8.595 0.085 ;
        RECT 8.425 0.510 8.595 0.680 ;
        RECT 8.425 2.635 8.595 2.805 ;
      LAYER met1 ;
        RECT 0.115 0.450 0.345 0.740 ;
        RECT 0.160 0.740 0.300 1.290 ;
        RECT 0.160 1.290 0.380 1.430 ;
        RECT 0.240 1.430 0.380 1.865 ;
        RECT 0.240 1.865 0.545 1.910 ;
        RECT 0.240 1.910 2.980 2.050 ;
        RECT 0.255 2.050 0.545 2.095 ;
        RECT 0.510 0.790 2.270 0.920 ;
        RECT 0.510 0.920 0.740 1.080 ;
        RECT 0.555 0.780 2.270 0.790 ;
        RECT 0.965 0.535 1.195 0.780 ;
        RECT 2.130 0.920 2.270 1.120 ;
        RECT 2.130 1.120 2.640 1.260 ;
        RECT 2.425 0.565 2.715 0.610 ;
        RECT 2.425 0.610 3.320 0.750 ;
        RECT 2.425 0.750 2.980 0.795 ;
        RECT 2.455 1.470 2.685 1.760 ;
        RECT 2.500 1.260 2.640 1.470 ;
        RECT 2.685 0.795 2.980 0.920 ;
        RECT 2.840 0.920 2.980 1.910 ;
        RECT 3.180 0.750 3.320 1.035 ;
        RECT 3.180 1.035 3.640 1.075 ;
        RECT 3.180 1.075 4.055 1.175 ;
        RECT 3.500 1.175 4.055 1.260 ;
        RECT 3.765 1.260 4.055 1.305 ;
        RECT 4.145 2.095 4.435 2.140 ;
        RECT 4.145 2.140 5.115 2.280 ;
        RECT 4.145 2.280 4.435 2.325 ;
        RECT 4.825 2.095 5.115 2.140 ;
        RECT 4.825 2.280 5.115 2.325 ;
        RECT 5.345 0.565 5.635 0.610 ;
        RECT 5.345 0.610 6.315 0.795 ;
        RECT 5.760 0.795 6.055 0.920 ;
        RECT 5.760 0.920 5.900 1.910 ;
        RECT 5.760 1.910 8.500 2.050 ;
        RECT 6.025 0.565 6.315 0.610 ;
        RECT 6.055 1.470 6.285 1.760 ;
        RECT 6.100 1.120 6.610 1.260 ;
        RECT 6.100 1.260 6.240 1.470 ;
        RECT 6.470 0.780 8.185 0.790 ;
        RECT 6.470 0.790 8.230 0.920 ;
        RECT 6.470 0.920 6.610 1.120 ;
        RECT 7.545 0.535 7.775 0.780 ;
        RECT 8.000 0.920 8.230 1.080 ;
        RECT 8.195 1.865 8.500 1.910 ;
        RECT 8.195 2.050 8.485 2.095 ;
        RECT 8.360 1.290 8.580 1.430 ;
        RECT 8.360 1.430 8.500 1.865 ;
        RECT 8.395 0.450 8.625 0.740 ;
        RECT 8.440 0.740 8.580 1.290 ;
  END
END sa_eq2_1
END LIBRARY
