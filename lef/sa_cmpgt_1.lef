VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sa_cmpgt_1
  CLASS CORE ;
  FOREIGN sa_cmpgt_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.580 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN EQ_in
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.478000 ;
    PORT
      LAYER li1 ;
        RECT 5.990 1.105 6.220 1.275 ;
        RECT 6.050 0.995 6.220 1.105 ;
        RECT 6.050 1.275 6.220 1.325 ;
        RECT 8.320 1.105 8.500 1.275 ;
        RECT 8.330 0.995 8.500 1.105 ;
        RECT 8.330 1.275 8.500 1.325 ;
      LAYER mcon ;
        RECT 5.990 1.105 6.160 1.275 ;
        RECT 8.320 1.105 8.490 1.275 ;
      LAYER met1 ;
        RECT 5.930 1.075 6.220 1.120 ;
        RECT 5.930 1.120 8.550 1.260 ;
        RECT 5.930 1.260 6.220 1.305 ;
        RECT 8.260 1.075 8.550 1.120 ;
        RECT 8.260 1.260 8.550 1.305 ;
    END
  END EQ_in
  PIN GT_in
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.165000 ;
    PORT
      LAYER li1 ;
        RECT 4.610 0.995 4.780 1.105 ;
        RECT 4.610 1.105 4.840 1.275 ;
        RECT 4.610 1.275 4.780 1.325 ;
    END
  END GT_in
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.591000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.995 1.695 1.445 ;
        RECT 1.525 1.445 1.835 1.615 ;
        RECT 3.105 1.105 4.040 1.360 ;
        RECT 3.530 0.995 4.040 1.105 ;
        RECT 3.870 0.850 4.040 0.995 ;
        RECT 5.560 0.425 5.730 0.995 ;
        RECT 5.560 0.995 5.740 1.275 ;
        RECT 5.570 1.275 5.740 1.325 ;
      LAYER mcon ;
        RECT 1.665 1.445 1.835 1.615 ;
        RECT 3.105 1.190 3.275 1.360 ;
        RECT 3.870 0.850 4.040 1.020 ;
        RECT 5.560 0.425 5.730 0.595 ;
      LAYER met1 ;
        RECT 1.635 1.385 3.335 1.390 ;
        RECT 1.635 1.390 3.220 1.515 ;
        RECT 1.635 1.515 1.865 1.675 ;
        RECT 1.680 1.375 3.335 1.385 ;
        RECT 2.360 1.205 3.335 1.375 ;
        RECT 3.045 1.160 3.335 1.205 ;
        RECT 3.840 0.790 4.905 0.920 ;
        RECT 3.840 0.920 4.070 1.080 ;
        RECT 3.885 0.780 4.905 0.790 ;
        RECT 4.765 0.440 5.790 0.580 ;
        RECT 4.765 0.580 4.905 0.780 ;
        RECT 5.500 0.395 5.790 0.440 ;
        RECT 5.500 0.580 5.790 0.625 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.776000 ;
    PORT
      LAYER li1 ;
        RECT 1.035 1.105 1.215 1.275 ;
        RECT 1.045 0.995 1.215 1.105 ;
        RECT 1.045 1.275 1.215 1.325 ;
        RECT 2.005 0.995 2.175 1.360 ;
        RECT 2.005 1.360 2.240 1.530 ;
        RECT 2.070 1.530 2.240 1.700 ;
        RECT 2.070 1.700 2.330 1.870 ;
      LAYER mcon ;
        RECT 1.035 1.105 1.205 1.275 ;
        RECT 2.160 1.700 2.330 1.870 ;
      LAYER met1 ;
        RECT 0.975 1.075 1.265 1.305 ;
        RECT 0.975 1.305 1.115 1.800 ;
        RECT 0.975 1.800 1.200 1.885 ;
        RECT 0.975 1.885 2.390 1.900 ;
        RECT 0.975 1.900 2.225 1.940 ;
        RECT 1.060 1.940 2.160 2.025 ;
        RECT 2.020 1.800 2.390 1.885 ;
        RECT 2.085 1.715 2.390 1.800 ;
        RECT 2.100 1.670 2.390 1.715 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.580 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.580 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 10.770 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 10.580 2.960 ;
    END
  END VPWR
  PIN EQ_out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.527600 ;
    PORT
      LAYER li1 ;
        RECT 9.030 0.345 9.200 0.595 ;
        RECT 9.030 0.595 9.320 0.765 ;
        RECT 9.150 0.765 9.320 1.530 ;
        RECT 9.150 1.530 10.155 1.615 ;
        RECT 9.150 1.615 10.145 1.700 ;
        RECT 9.635 1.700 9.805 1.865 ;
        RECT 9.975 0.765 10.190 0.935 ;
        RECT 9.975 0.935 10.145 1.445 ;
        RECT 9.975 1.445 10.155 1.530 ;
        RECT 10.020 0.425 10.310 0.675 ;
        RECT 10.020 0.675 10.190 0.765 ;
        RECT 10.140 0.345 10.310 0.425 ;
    END
  END EQ_out
  PIN GT_out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.462250 ;
    PORT
      LAYER li1 ;
        RECT 6.800 1.530 7.310 1.700 ;
        RECT 6.800 1.700 6.970 1.865 ;
        RECT 7.140 0.765 7.455 0.905 ;
        RECT 7.140 0.905 7.395 0.935 ;
        RECT 7.140 0.935 7.310 1.530 ;
        RECT 7.195 0.655 7.455 0.765 ;
        RECT 7.285 0.575 7.455 0.655 ;
    END
  END GT_out
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 10.580 0.085 ;
        RECT 0.000 2.635 10.580 2.805 ;
        RECT 0.230 1.960 0.400 2.040 ;
        RECT 0.230 2.040 1.470 2.210 ;
        RECT 0.230 2.210 0.400 2.290 ;
        RECT 0.605 0.765 0.775 1.445 ;
        RECT 0.605 1.445 0.875 1.530 ;
        RECT 0.605 1.530 0.935 1.615 ;
        RECT 0.705 1.615 0.935 1.700 ;
        RECT 0.765 1.700 0.935 1.865 ;
        RECT 0.820 0.085 0.990 0.545 ;
        RECT 1.275 0.345 1.445 0.595 ;
        RECT 1.275 0.595 1.560 0.765 ;
        RECT 1.300 1.960 1.470 2.040 ;
        RECT 1.300 2.210 1.470 2.290 ;
        RECT 1.730 0.085 1.900 0.545 ;
        RECT 1.730 2.175 1.900 2.635 ;
        RECT 2.110 2.255 3.560 2.425 ;
        RECT 2.160 0.260 2.330 0.340 ;
        RECT 2.160 0.340 2.595 0.425 ;
        RECT 2.160 0.425 2.640 0.590 ;
        RECT 2.425 0.590 2.640 0.595 ;
        RECT 2.425 0.850 2.595 0.995 ;
        RECT 2.425 0.995 2.935 1.190 ;
        RECT 2.765 1.190 2.935 1.325 ;
        RECT 2.765 1.620 2.935 1.700 ;
        RECT 2.765 1.700 3.480 1.870 ;
        RECT 2.765 1.870 2.935 1.950 ;
        RECT 2.810 0.085 2.980 0.545 ;
        RECT 3.190 0.425 3.465 0.675 ;
        RECT 3.190 0.675 3.360 0.935 ;
        RECT 3.295 0.345 3.465 0.425 ;
        RECT 3.310 1.530 3.700 1.700 ;
        RECT 3.635 0.425 3.915 0.595 ;
        RECT 3.745 0.345 3.915 0.425 ;
        RECT 3.745 0.595 3.915 0.675 ;
        RECT 3.745 2.175 3.915 2.635 ;
        RECT 4.270 0.655 4.625 0.825 ;
        RECT 4.270 0.825 4.440 1.530 ;
        RECT 4.270 1.530 6.560 1.700 ;
        RECT 4.455 0.345 4.625 0.655 ;
        RECT 4.455 1.700 4.625 2.115 ;
        RECT 4.900 0.085 5.070 0.545 ;
        RECT 4.900 1.960 5.070 2.040 ;
        RECT 4.900 2.040 5.175 2.210 ;
        RECT 4.900 2.210 5.070 2.290 ;
        RECT 5.090 0.765 5.300 0.935 ;
        RECT 5.090 0.935 5.260 1.325 ;
        RECT 5.345 2.175 5.515 2.635 ;
        RECT 5.685 2.040 5.945 2.210 ;
        RECT 5.775 1.960 5.945 2.040 ;
        RECT 5.775 2.210 5.945 2.290 ;
        RECT 6.205 0.345 6.375 0.655 ;
        RECT 6.205 0.655 6.560 0.825 ;
        RECT 6.235 2.175 6.405 2.635 ;
        RECT 6.390 0.825 6.560 1.020 ;
        RECT 6.390 1.020 6.970 1.190 ;
        RECT 6.390 1.190 6.560 1.530 ;
        RECT 6.800 0.995 6.970 1.020 ;
        RECT 6.800 1.190 6.970 1.325 ;
        RECT 6.855 0.085 7.025 0.545 ;
        RECT 7.335 2.175 7.505 2.635 ;
        RECT 7.625 0.510 7.795 1.615 ;
        RECT 7.965 0.765 8.160 0.935 ;
        RECT 7.965 0.935 8.135 1.445 ;
        RECT 7.965 1.445 8.160 1.530 ;
        RECT 7.965 1.530 8.225 1.615 ;
        RECT 7.990 0.595 8.385 0.765 ;
        RECT 7.990 1.615 8.225 1.700 ;
        RECT 8.055 1.700 8.225 1.865 ;
        RECT 8.105 0.345 8.275 0.595 ;
        RECT 8.555 0.085 8.725 0.545 ;
        RECT 8.585 2.175 8.755 2.635 ;
        RECT 8.800 1.105 8.980 1.275 ;
        RECT 8.810 0.995 8.980 1.105 ;
        RECT 8.810 1.275 8.980 1.325 ;
        RECT 8.975 2.255 10.425 2.425 ;
        RECT 9.635 0.765 9.805 1.325 ;
        RECT 9.680 0.085 9.850 0.545 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 2.635 0.315 2.805 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 0.765 0.775 0.935 ;
        RECT 0.605 2.635 0.775 2.805 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 2.635 1.235 2.805 ;
        RECT 1.390 0.595 1.560 0.765 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 2.635 1.695 2.805 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 1.985 2.635 2.155 2.805 ;
        RECT 2.425 0.850 2.595 1.020 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.445 2.635 2.615 2.805 ;
        RECT 2.470 0.425 2.640 0.595 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 2.905 2.635 3.075 2.805 ;
        RECT 3.190 0.765 3.360 0.935 ;
        RECT 3.365 -0.085 3.535 0.085 ;
        RECT 3.365 2.635 3.535 2.805 ;
        RECT 3.530 1.530 3.700 1.700 ;
        RECT 3.635 0.425 3.805 0.595 ;
        RECT 3.825 -0.085 3.995 0.085 ;
        RECT 3.825 2.635 3.995 2.805 ;
        RECT 4.285 -0.085 4.455 0.085 ;
        RECT 4.285 2.635 4.455 2.805 ;
        RECT 4.745 -0.085 4.915 0.085 ;
        RECT 4.745 2.635 4.915 2.805 ;
        RECT 5.005 2.040 5.175 2.210 ;
        RECT 5.130 0.765 5.300 0.935 ;
        RECT 5.205 -0.085 5.375 0.085 ;
        RECT 5.205 2.635 5.375 2.805 ;
        RECT 5.665 -0.085 5.835 0.085 ;
        RECT 5.665 2.635 5.835 2.805 ;
        RECT 5.685 2.040 5.855 2.210 ;
        RECT 6.125 -0.085 6.295 0.085 ;
        RECT 6.125 2.635 6.295 2.805 ;
        RECT 6.585 -0.085 6.755 0.085 ;
        RECT 6.585 2.635 6.755 2.805 ;
        RECT 7.045 -0.085 7.215 0.085 ;
        RECT 7.045 2.635 7.215 2.805 ;
        RECT 7.505 -0.085 7.675 0.085 ;
        RECT 7.505 2.635 7.675 2.805 ;
        RECT 7.625 0.510 7.795 0.680 ;
        RECT 7.625 1.445 7.795 1.615 ;
        RECT 7.965 -0.085 8.135 0.085 ;
        RECT 7.965 2.635 8.135 2.805 ;
        RECT 8.215 0.595 8.385 0.765 ;
        RECT 8.425 -0.085 8.595 0.085 ;
        RECT 8.425 2.635 8.595 2.805 ;
        RECT 8.800 1.105 8.970 1.275 ;
        RECT 8.885 -0.085 9.055 0.085 ;
        RECT 8.885 2.635 9.055 2.805 ;
        RECT 9.345 -0.085 9.515 0.085 ;
        RECT 9.345 2.635 9.515 2.805 ;
        RECT 9.635 0.765 9.805 0.935 ;
        RECT 9.805 -0.085 9.975 0.085 ;
        RECT 9.805 2.635 9.975 2.805 ;
        RECT 10.265 -0.085 10.435 0.085 ;
        RECT 10.265 2.635 10.435 2.805 ;
      LAYER met1 ;
        RECT 0.545 0.735 2.160 0.750 ;
        RECT 0.545 0.750 0.920 0.920 ;
        RECT 0.545 0.920 0.835 0.965 ;
        RECT 0.780 0.610 2.160 0.735 ;
        RECT 1.330 0.565 1.620 0.610 ;
        RECT 1.330 0.750 1.620 0.795 ;
        RECT 2.020 0.750 2.160 0.780 ;
        RECT 2.020 0.780 2.500 0.820 ;
        RECT 2.020 0.820 2.655 0.920 ;
        RECT 2.360 0.920 2.655 1.005 ;
        RECT 2.365 1.005 2.655 1.050 ;
        RECT 2.410 0.395 2.700 0.440 ;
        RECT 2.410 0.440 3.865 0.580 ;
        RECT 2.410 0.580 2.700 0.625 ;
        RECT 3.130 0.735 3.420 0.780 ;
        RECT 3.130 0.780 3.700 0.965 ;
        RECT 3.220 0.965 3.700 1.005 ;
        RECT 3.500 1.470 3.730 1.760 ;
        RECT 3.545 1.005 3.700 1.290 ;
        RECT 3.545 1.290 4.025 1.430 ;
        RECT 3.545 1.430 3.730 1.470 ;
        RECT 3.575 0.395 3.865 0.440 ;
        RECT 3.575 0.580 3.865 0.625 ;
        RECT 3.885 1.430 4.025 1.460 ;
        RECT 3.885 1.460 8.870 1.600 ;
        RECT 4.945 2.010 5.235 2.055 ;
        RECT 4.945 2.055 5.915 2.195 ;
        RECT 4.945 2.195 5.235 2.240 ;
        RECT 5.070 0.735 5.360 0.780 ;
        RECT 5.070 0.780 6.270 0.920 ;
        RECT 5.070 0.920 5.360 0.965 ;
        RECT 5.625 2.010 5.915 2.055 ;
        RECT 5.625 2.195 5.915 2.240 ;
        RECT 6.130 0.440 7.780 0.450 ;
        RECT 6.130 0.450 7.825 0.580 ;
        RECT 6.130 0.580 6.270 0.780 ;
        RECT 7.565 1.415 7.855 1.460 ;
        RECT 7.565 1.600 7.855 1.645 ;
        RECT 7.595 0.580 7.825 0.740 ;
        RECT 8.185 0.535 8.415 0.780 ;
        RECT 8.185 0.780 9.865 0.825 ;
        RECT 8.230 0.825 9.865 0.920 ;
        RECT 8.730 1.120 9.030 1.305 ;
        RECT 8.730 1.305 8.870 1.460 ;
        RECT 8.740 1.075 9.030 1.120 ;
        RECT 9.575 0.735 9.865 0.780 ;
        RECT 9.575 0.920 9.865 0.965 ;
  END
END sa_cmpgt_1
END LIBRARY
