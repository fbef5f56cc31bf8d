VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sa_eq2_1
  CLASS CORE ;
  FOREIGN sa_eq2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.120 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.446700 ;
    PORT
      LAYER li1 ;
        RECT 8.515 0.995 8.685 1.020 ;
        RECT 8.515 1.020 8.825 1.190 ;
        RECT 8.515 1.190 8.685 1.615 ;
        RECT 9.430 1.020 9.645 1.190 ;
        RECT 9.475 0.995 9.645 1.020 ;
        RECT 9.475 1.190 9.645 1.325 ;
      LAYER mcon ;
        RECT 8.655 1.020 8.825 1.190 ;
        RECT 9.430 1.020 9.600 1.190 ;
      LAYER met1 ;
        RECT 8.595 0.990 8.885 1.035 ;
        RECT 8.595 1.035 9.660 1.175 ;
        RECT 8.595 1.175 8.885 1.220 ;
        RECT 9.370 0.990 9.660 1.035 ;
        RECT 9.370 1.175 9.660 1.220 ;
    END
  END A1
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.446700 ;
    PORT
      LAYER li1 ;
        RECT 0.475 0.995 0.645 1.020 ;
        RECT 0.475 1.020 0.690 1.190 ;
        RECT 0.475 1.190 0.645 1.325 ;
        RECT 1.295 1.020 1.605 1.190 ;
        RECT 1.435 0.995 1.605 1.020 ;
        RECT 1.435 1.190 1.605 1.615 ;
      LAYER mcon ;
        RECT 0.520 1.020 0.690 1.190 ;
        RECT 1.295 1.020 1.465 1.190 ;
      LAYER met1 ;
        RECT 0.460 0.990 0.750 1.035 ;
        RECT 0.460 1.035 1.525 1.175 ;
        RECT 0.460 1.175 0.750 1.220 ;
        RECT 1.235 0.990 1.525 1.035 ;
        RECT 1.235 1.175 1.525 1.220 ;
    END
  END A0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.534100 ;
    PORT
      LAYER li1 ;
        RECT 8.035 0.995 8.205 1.105 ;
        RECT 8.035 1.105 8.345 1.325 ;
        RECT 8.175 1.325 8.345 1.785 ;
        RECT 8.175 1.785 9.165 1.870 ;
        RECT 8.175 1.870 9.035 1.955 ;
        RECT 8.865 1.700 9.165 1.785 ;
        RECT 8.980 1.445 9.165 1.700 ;
        RECT 8.995 0.995 9.165 1.105 ;
        RECT 8.995 1.105 9.250 1.445 ;
    END
  END B1
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.534100 ;
    PORT
      LAYER li1 ;
        RECT 0.870 1.105 1.125 1.445 ;
        RECT 0.955 0.995 1.125 1.105 ;
        RECT 0.955 1.445 1.140 1.700 ;
        RECT 0.955 1.700 1.255 1.785 ;
        RECT 0.955 1.785 1.945 1.870 ;
        RECT 1.085 1.870 1.945 1.955 ;
        RECT 1.775 1.105 2.085 1.325 ;
        RECT 1.775 1.325 1.945 1.785 ;
        RECT 1.915 0.995 2.085 1.105 ;
    END
  END B0
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.120 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.120 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 10.310 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 10.120 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.527600 ;
    PORT
      LAYER li1 ;
        RECT 3.875 0.425 4.200 0.595 ;
        RECT 3.910 0.345 4.080 0.425 ;
        RECT 3.910 0.595 4.200 0.675 ;
        RECT 4.030 0.675 4.200 0.765 ;
        RECT 4.030 0.765 4.245 0.935 ;
        RECT 4.075 0.935 4.245 1.530 ;
        RECT 4.075 1.530 5.070 1.700 ;
        RECT 4.415 1.700 4.585 1.865 ;
        RECT 4.900 0.595 5.190 0.765 ;
        RECT 4.900 0.765 5.070 1.530 ;
        RECT 5.020 0.345 5.190 0.595 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 10.120 0.085 ;
        RECT 0.000 2.635 10.120 2.805 ;
        RECT 0.135 0.655 0.460 0.825 ;
        RECT 0.135 0.825 0.305 1.530 ;
        RECT 0.135 1.530 0.460 1.700 ;
        RECT 0.290 0.345 0.460 0.655 ;
        RECT 0.290 1.700 0.460 1.785 ;
        RECT 0.290 1.785 0.575 1.955 ;
        RECT 0.305 2.175 0.475 2.635 ;
        RECT 0.745 2.045 0.915 2.125 ;
        RECT 0.745 2.125 1.040 2.295 ;
        RECT 0.745 2.295 0.915 2.375 ;
        RECT 1.200 0.085 1.370 0.545 ;
        RECT 1.210 2.175 1.380 2.635 ;
        RECT 1.550 2.125 3.390 2.295 ;
        RECT 1.675 0.345 1.845 0.675 ;
        RECT 2.135 0.085 2.305 0.545 ;
        RECT 2.170 1.535 2.425 1.785 ;
        RECT 2.170 1.785 2.340 1.865 ;
        RECT 2.255 1.105 2.425 1.535 ;
        RECT 2.615 0.655 2.975 0.825 ;
        RECT 2.615 0.825 2.785 1.495 ;
        RECT 2.615 1.495 2.860 1.700 ;
        RECT 2.615 1.700 3.740 1.870 ;
        RECT 2.615 1.870 3.050 1.955 ;
        RECT 2.955 0.995 3.125 1.325 ;
        RECT 3.185 0.085 3.355 0.545 ;
        RECT 3.220 2.045 3.390 2.125 ;
        RECT 3.220 2.295 3.390 2.375 ;
        RECT 3.570 1.105 3.740 1.700 ;
        RECT 3.795 2.255 5.355 2.425 ;
        RECT 4.370 0.085 4.540 0.545 ;
        RECT 4.415 0.995 4.585 1.105 ;
        RECT 4.415 1.105 4.615 1.275 ;
        RECT 4.415 1.275 4.585 1.325 ;
        RECT 5.185 2.125 5.355 2.255 ;
        RECT 5.240 0.995 5.410 1.105 ;
        RECT 5.240 1.105 6.825 1.275 ;
        RECT 5.240 1.275 5.410 1.325 ;
        RECT 5.480 0.085 5.650 0.545 ;
        RECT 5.525 2.175 5.695 2.635 ;
        RECT 5.865 2.125 6.240 2.295 ;
        RECT 6.070 2.045 6.240 2.125 ;
        RECT 6.070 2.295 6.240 2.375 ;
        RECT 6.655 1.275 6.825 1.530 ;
        RECT 6.655 1.530 7.505 1.700 ;
        RECT 6.730 2.045 6.900 2.125 ;
        RECT 6.730 2.125 8.570 2.295 ;
        RECT 6.730 2.295 6.900 2.375 ;
        RECT 6.765 0.085 6.935 0.545 ;
        RECT 6.995 0.995 7.165 1.325 ;
        RECT 7.145 0.655 7.505 0.825 ;
        RECT 7.260 1.495 7.505 1.530 ;
        RECT 7.260 1.700 7.505 1.825 ;
        RECT 7.335 0.825 7.505 1.495 ;
        RECT 7.335 1.825 7.505 1.955 ;
        RECT 7.695 1.105 7.865 1.535 ;
        RECT 7.695 1.535 7.950 1.785 ;
        RECT 7.780 1.785 7.950 1.865 ;
        RECT 7.815 0.085 7.985 0.545 ;
        RECT 8.275 0.345 8.445 0.675 ;
        RECT 8.740 2.175 8.910 2.635 ;
        RECT 8.750 0.085 8.920 0.545 ;
        RECT 9.080 2.125 9.375 2.295 ;
        RECT 9.205 2.045 9.375 2.125 ;
        RECT 9.205 2.295 9.375 2.375 ;
        RECT 9.545 1.785 9.830 1.955 ;
        RECT 9.645 2.175 9.815 2.635 ;
        RECT 9.660 0.345 9.830 0.655 ;
        RECT 9.660 0.655 9.985 0.825 ;
        RECT 9.660 1.530 9.985 1.700 ;
        RECT 9.660 1.700 9.830 1.785 ;
        RECT 9.815 0.825 9.985 1.530 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 2.635 0.315 2.805 ;
        RECT 0.405 1.785 0.575 1.955 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 2.635 0.775 2.805 ;
        RECT 0.870 2.125 1.040 2.295 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 2.635 1.235 2.805 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 2.635 1.695 2.805 ;
        RECT 1.550 2.125 1.720 2.295 ;
        RECT 1.675 0.425 1.845 0.595 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 1.985 2.635 2.155 2.805 ;
        RECT 2.255 1.105 2.425 1.275 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.445 2.635 2.615 2.805 ;
        RECT 2.615 1.785 2.785 1.955 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 2.905 2.635 3.075 2.805 ;
        RECT 2.955 1.105 3.125 1.275 ;
        RECT 3.365 -0.085 3.535 0.085 ;
        RECT 3.365 2.635 3.535 2.805 ;
        RECT 3.570 1.105 3.740 1.275 ;
        RECT 3.825 -0.085 3.995 0.085 ;
        RECT 3.825 2.635 3.995 2.805 ;
        RECT 4.285 -0.085 4.455 0.085 ;
        RECT 4.285 2.635 4.455 2.805 ;
        RECT 4.445 1.105 4.615 1.275 ;
        RECT 4.745 -0.085 4.915 0.085 ;
        RECT 4.745 2.635 4.915 2.805 ;
        RECT 5.185 2.125 5.355 2.295 ;
        RECT 5.205 -0.085 5.375 0.085 ;
        RECT 5.205 2.635 5.375 2.805 ;
        RECT 5.665 -0.085 5.835 0.085 ;
        RECT 5.665 2.635 5.835 2.805 ;
        RECT 5.865 2.125 6.035 2.295 ;
        RECT 6.125 -0.085 6.295 0.085 ;
        RECT 6.125 2.635 6.295 2.805 ;
        RECT 6.585 -0.085 6.755 0.085 ;
        RECT 6.585 2.635 6.755 2.805 ;
        RECT 6.995 1.105 7.165 1.275 ;
        RECT 7.045 -0.085 7.215 0.085 ;
        RECT 7.045 2.635 7.215 2.805 ;
        RECT 7.335 1.785 7.505 1.955 ;
        RECT 7.505 -0.085 7.675 0.085 ;
        RECT 7.505 2.635 7.675 2.805 ;
        RECT 7.695 1.105 7.865 1.275 ;
        RECT 7.965 -0.085 8.135 0.085 ;
        RECT 7.965 2.635 8.135 2.805 ;
        RECT 8.275 0.425 8.445 0.595 ;
        RECT 8.400 2.125 8.570 2.295 ;
        RECT 8.425 -0.085 8.595 0.085 ;
        RECT 8.425 2.635 8.595 2.805 ;
        RECT 8.885 -0.085 9.055 0.085 ;
        RECT 8.885 2.635 9.055 2.805 ;
        RECT 9.080 2.125 9.250 2.295 ;
        RECT 9.345 -0.085 9.515 0.085 ;
        RECT 9.345 2.635 9.515 2.805 ;
        RECT 9.545 1.785 9.715 1.955 ;
        RECT 9.805 -0.085 9.975 0.085 ;
        RECT 9.805 2.635 9.975 2.805 ;
      LAYER met1 ;
        RECT 0.345 1.755 0.635 1.800 ;
        RECT 0.345 1.800 2.845 1.940 ;
        RECT 0.345 1.940 0.635 1.985 ;
        RECT 0.810 2.095 1.100 2.140 ;
        RECT 0.810 2.140 1.780 2.280 ;
        RECT 0.810 2.280 1.100 2.325 ;
        RECT 1.490 2.095 1.780 2.140 ;
        RECT 1.490 2.280 1.780 2.325 ;
        RECT 1.615 0.395 1.905 0.625 ;
        RECT 1.740 0.625 1.905 0.670 ;
        RECT 1.740 0.670 1.930 0.810 ;
        RECT 1.790 0.810 1.930 1.120 ;
        RECT 1.790 1.120 3.185 1.260 ;
        RECT 2.195 1.075 2.485 1.120 ;
        RECT 2.195 1.260 2.485 1.305 ;
        RECT 2.555 1.755 2.845 1.800 ;
        RECT 2.555 1.940 2.845 1.985 ;
        RECT 2.895 1.075 3.185 1.120 ;
        RECT 2.895 1.260 3.185 1.305 ;
        RECT 3.510 1.075 3.800 1.120 ;
        RECT 3.510 1.120 4.675 1.260 ;
        RECT 3.510 1.260 3.800 1.305 ;
        RECT 4.385 1.075 4.675 1.120 ;
        RECT 4.385 1.260 4.675 1.305 ;
        RECT 5.125 2.095 5.415 2.140 ;
        RECT 5.125 2.140 6.095 2.280 ;
        RECT 5.125 2.280 5.415 2.325 ;
        RECT 5.805 2.095 6.095 2.140 ;
        RECT 5.805 2.280 6.095 2.325 ;
        RECT 6.935 1.075 7.225 1.120 ;
        RECT 6.935 1.120 8.330 1.260 ;
        RECT 6.935 1.260 7.225 1.305 ;
        RECT 7.275 1.755 7.565 1.800 ;
        RECT 7.275 1.800 9.775 1.940 ;
        RECT 7.275 1.940 7.565 1.985 ;
        RECT 7.635 1.075 7.925 1.120 ;
        RECT 7.635 1.260 7.925 1.305 ;
        RECT 8.190 0.670 8.380 0.810 ;
        RECT 8.190 0.810 8.330 1.120 ;
        RECT 8.215 0.395 8.505 0.625 ;
        RECT 8.215 0.625 8.380 0.670 ;
        RECT 8.340 2.095 8.630 2.140 ;
        RECT 8.340 2.140 9.310 2.280 ;
        RECT 8.340 2.280 8.630 2.325 ;
        RECT 9.020 2.095 9.310 2.140 ;
        RECT 9.020 2.280 9.310 2.325 ;
        RECT 9.485 1.755 9.775 1.800 ;
        RECT 9.485 1.940 9.775 1.985 ;
  END
END sa_eq2_1
END LIBRARY
