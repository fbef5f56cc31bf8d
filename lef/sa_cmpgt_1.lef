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
        RECT 1.510 0.995 1.680 1.105 ;
        RECT 1.510 1.105 1.690 1.275 ;
        RECT 1.510 1.275 1.680 1.325 ;
        RECT 2.445 1.105 2.635 1.275 ;
        RECT 2.465 1.275 2.635 1.955 ;
        RECT 2.465 1.955 2.975 2.040 ;
        RECT 2.465 2.040 3.480 2.125 ;
        RECT 2.805 2.125 3.480 2.210 ;
        RECT 3.310 2.210 3.480 2.295 ;
        RECT 4.780 1.105 4.960 1.275 ;
        RECT 4.790 0.995 4.960 1.105 ;
        RECT 4.790 1.275 4.960 1.325 ;
      LAYER mcon ;
        RECT 1.520 1.105 1.690 1.275 ;
        RECT 2.445 1.105 2.615 1.275 ;
        RECT 3.310 2.125 3.480 2.295 ;
        RECT 4.780 1.105 4.950 1.275 ;
      LAYER met1 ;
        RECT 1.460 1.075 1.750 1.120 ;
        RECT 1.460 1.120 2.675 1.260 ;
        RECT 1.460 1.260 1.750 1.305 ;
        RECT 2.385 1.075 2.675 1.120 ;
        RECT 2.385 1.260 2.675 1.305 ;
        RECT 3.250 2.095 3.540 2.140 ;
        RECT 3.250 2.140 3.980 2.280 ;
        RECT 3.250 2.280 3.540 2.325 ;
        RECT 3.840 1.715 4.810 1.855 ;
        RECT 3.840 1.855 3.980 2.140 ;
        RECT 4.670 1.120 5.010 1.305 ;
        RECT 4.670 1.305 4.810 1.715 ;
        RECT 4.720 1.075 5.010 1.120 ;
    END
  END EQ_in
  PIN GT_in
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.165000 ;
    PORT
      LAYER li1 ;
        RECT 5.270 0.995 5.440 1.360 ;
        RECT 5.270 1.360 5.595 1.445 ;
        RECT 5.270 1.445 5.695 1.530 ;
        RECT 5.425 1.530 5.695 1.615 ;
    END
  END GT_in
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.591000 ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.105 4.480 1.275 ;
        RECT 4.310 0.995 4.480 1.105 ;
        RECT 4.310 1.275 4.480 1.325 ;
        RECT 5.610 0.850 7.050 1.020 ;
        RECT 6.880 1.020 7.050 1.105 ;
        RECT 6.880 1.105 7.475 1.275 ;
        RECT 6.880 1.275 7.050 1.325 ;
        RECT 7.305 1.275 7.475 1.360 ;
        RECT 8.745 1.445 9.055 1.615 ;
        RECT 8.885 0.995 9.055 1.445 ;
      LAYER mcon ;
        RECT 4.285 1.105 4.455 1.275 ;
        RECT 5.610 0.850 5.780 1.020 ;
        RECT 7.305 1.190 7.475 1.360 ;
        RECT 8.745 1.445 8.915 1.615 ;
      LAYER met1 ;
        RECT 4.225 1.075 4.515 1.305 ;
        RECT 4.365 0.780 5.680 0.820 ;
        RECT 4.365 0.820 5.840 0.920 ;
        RECT 4.365 0.920 4.505 1.075 ;
        RECT 5.540 0.920 5.840 1.005 ;
        RECT 5.550 1.005 5.840 1.050 ;
        RECT 7.245 1.160 7.535 1.205 ;
        RECT 7.245 1.205 8.745 1.345 ;
        RECT 7.245 1.345 7.535 1.390 ;
        RECT 8.080 1.345 8.745 1.375 ;
        RECT 8.080 1.375 8.900 1.385 ;
        RECT 8.080 1.385 8.945 1.515 ;
        RECT 8.715 1.515 8.945 1.675 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.776000 ;
    PORT
      LAYER li1 ;
        RECT 8.250 1.700 8.510 1.870 ;
        RECT 8.340 1.360 8.575 1.530 ;
        RECT 8.340 1.530 8.510 1.700 ;
        RECT 8.405 0.995 8.575 1.360 ;
        RECT 9.365 0.995 9.535 1.105 ;
        RECT 9.365 1.105 9.545 1.275 ;
        RECT 9.365 1.275 9.535 1.325 ;
      LAYER mcon ;
        RECT 8.250 1.700 8.420 1.870 ;
        RECT 9.375 1.105 9.545 1.275 ;
      LAYER met1 ;
        RECT 8.190 1.670 8.480 1.715 ;
        RECT 8.190 1.715 8.495 1.800 ;
        RECT 8.190 1.800 8.560 1.885 ;
        RECT 8.190 1.885 9.605 1.900 ;
        RECT 8.355 1.900 9.605 1.940 ;
        RECT 8.420 1.940 9.520 2.025 ;
        RECT 9.315 1.075 9.605 1.305 ;
        RECT 9.380 1.800 9.605 1.885 ;
        RECT 9.465 1.305 9.605 1.800 ;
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
    ANTENNADIFFAREA 0.382600 ;
    PORT
      LAYER li1 ;
        RECT 0.210 1.105 0.380 1.530 ;
        RECT 0.210 1.530 0.510 1.700 ;
        RECT 0.340 1.700 0.510 1.865 ;
        RECT 0.690 0.425 0.980 0.675 ;
        RECT 0.690 0.675 0.860 0.765 ;
        RECT 0.810 0.345 0.980 0.425 ;
      LAYER mcon ;
        RECT 0.340 1.530 0.510 1.700 ;
        RECT 0.690 0.595 0.860 0.765 ;
      LAYER met1 ;
        RECT 0.310 1.470 0.540 1.760 ;
        RECT 0.355 1.120 0.705 1.260 ;
        RECT 0.355 1.260 0.495 1.470 ;
        RECT 0.565 0.610 0.920 0.795 ;
        RECT 0.565 0.795 0.705 1.120 ;
        RECT 0.630 0.565 0.920 0.610 ;
    END
  END EQ_out
  PIN GT_out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.437250 ;
    PORT
      LAYER li1 ;
        RECT 2.905 0.765 3.420 0.825 ;
        RECT 2.905 0.825 3.180 0.935 ;
        RECT 3.010 0.655 3.420 0.765 ;
        RECT 3.010 0.935 3.180 1.530 ;
        RECT 3.010 1.530 3.315 1.700 ;
        RECT 3.145 1.700 3.315 1.865 ;
    END
  END GT_out
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 10.580 0.085 ;
        RECT 0.000 2.635 10.580 2.805 ;
        RECT 0.350 0.085 0.520 0.545 ;
        RECT 0.550 0.995 0.720 1.105 ;
        RECT 0.550 1.105 0.850 1.325 ;
        RECT 0.680 1.325 0.850 1.785 ;
        RECT 0.680 1.785 1.955 1.955 ;
        RECT 0.680 1.955 1.085 2.125 ;
        RECT 1.030 0.995 1.200 1.105 ;
        RECT 1.030 1.105 1.210 1.275 ;
        RECT 1.030 1.275 1.200 1.325 ;
        RECT 1.255 2.175 1.425 2.635 ;
        RECT 1.285 0.085 1.455 0.545 ;
        RECT 1.735 0.345 1.905 0.595 ;
        RECT 1.735 0.595 2.020 0.765 ;
        RECT 1.785 1.530 2.155 1.615 ;
        RECT 1.785 1.615 2.020 1.700 ;
        RECT 1.785 1.700 1.955 1.785 ;
        RECT 1.785 1.955 1.955 2.035 ;
        RECT 1.850 0.765 2.155 0.935 ;
        RECT 1.850 1.445 2.155 1.530 ;
        RECT 1.985 0.935 2.155 1.445 ;
        RECT 3.350 0.995 3.520 1.020 ;
        RECT 3.350 1.020 3.555 1.190 ;
        RECT 3.350 1.190 3.520 1.325 ;
        RECT 3.485 1.530 5.100 1.700 ;
        RECT 3.640 0.085 3.810 0.545 ;
        RECT 3.650 2.175 3.820 2.635 ;
        RECT 3.825 1.105 4.000 1.325 ;
        RECT 3.825 1.325 3.995 1.530 ;
        RECT 3.830 0.765 4.000 1.105 ;
        RECT 4.120 2.040 4.395 2.210 ;
        RECT 4.120 2.210 4.290 2.375 ;
        RECT 4.285 0.425 5.255 0.595 ;
        RECT 4.565 2.175 4.735 2.635 ;
        RECT 4.905 2.125 5.165 2.295 ;
        RECT 4.930 1.700 5.255 1.870 ;
        RECT 4.995 0.345 5.165 0.425 ;
        RECT 4.995 0.595 5.165 0.675 ;
        RECT 4.995 2.045 5.165 2.125 ;
        RECT 4.995 2.295 5.165 2.375 ;
        RECT 5.425 0.085 5.595 0.545 ;
        RECT 5.425 1.785 6.035 1.955 ;
        RECT 5.425 1.955 5.595 2.115 ;
        RECT 5.865 1.190 6.495 1.360 ;
        RECT 5.865 1.360 6.035 1.785 ;
        RECT 6.665 0.345 6.835 0.425 ;
        RECT 6.665 0.425 6.945 0.595 ;
        RECT 6.665 0.595 6.835 0.675 ;
        RECT 6.665 2.175 6.835 2.635 ;
        RECT 6.880 1.530 7.270 1.700 ;
        RECT 7.020 2.255 8.470 2.425 ;
        RECT 7.100 1.700 7.815 1.870 ;
        RECT 7.115 0.345 7.285 0.425 ;
        RECT 7.115 0.425 7.390 0.675 ;
        RECT 7.220 0.675 7.390 0.935 ;
        RECT 7.600 0.085 7.770 0.545 ;
        RECT 7.645 0.995 8.155 1.190 ;
        RECT 7.645 1.190 7.815 1.325 ;
        RECT 7.645 1.620 7.815 1.700 ;
        RECT 7.645 1.870 7.815 1.950 ;
        RECT 7.940 0.425 8.420 0.590 ;
        RECT 7.940 0.590 8.155 0.595 ;
        RECT 7.985 0.340 8.420 0.425 ;
        RECT 7.985 0.850 8.155 0.995 ;
        RECT 8.250 0.260 8.420 0.340 ;
        RECT 8.680 0.085 8.850 0.545 ;
        RECT 8.680 2.175 8.850 2.635 ;
        RECT 9.020 0.595 9.305 0.765 ;
        RECT 9.110 1.960 9.280 2.040 ;
        RECT 9.110 2.040 10.350 2.210 ;
        RECT 9.110 2.210 9.280 2.290 ;
        RECT 9.135 0.345 9.305 0.595 ;
        RECT 9.590 0.085 9.760 0.545 ;
        RECT 9.645 1.530 9.975 1.615 ;
        RECT 9.645 1.615 9.875 1.700 ;
        RECT 9.645 1.700 9.815 1.865 ;
        RECT 9.705 1.445 9.975 1.530 ;
        RECT 9.805 0.765 9.975 1.445 ;
        RECT 10.180 1.960 10.350 2.040 ;
        RECT 10.180 2.210 10.350 2.290 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 2.635 0.315 2.805 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 2.635 0.775 2.805 ;
        RECT 1.040 1.105 1.210 1.275 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 2.635 1.235 2.805 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 2.635 1.695 2.805 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 1.985 2.635 2.155 2.805 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.445 2.635 2.615 2.805 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 2.905 2.635 3.075 2.805 ;
        RECT 3.365 -0.085 3.535 0.085 ;
        RECT 3.365 2.635 3.535 2.805 ;
        RECT 3.385 1.020 3.555 1.190 ;
        RECT 3.485 1.530 3.655 1.700 ;
        RECT 3.825 -0.085 3.995 0.085 ;
        RECT 3.825 2.635 3.995 2.805 ;
        RECT 4.225 2.040 4.395 2.210 ;
        RECT 4.285 -0.085 4.455 0.085 ;
        RECT 4.285 0.425 4.455 0.595 ;
        RECT 4.285 2.635 4.455 2.805 ;
        RECT 4.745 -0.085 4.915 0.085 ;
        RECT 4.745 2.635 4.915 2.805 ;
        RECT 4.905 2.125 5.075 2.295 ;
        RECT 5.085 0.425 5.255 0.595 ;
        RECT 5.085 1.700 5.255 1.870 ;
        RECT 5.205 -0.085 5.375 0.085 ;
        RECT 5.205 2.635 5.375 2.805 ;
        RECT 5.665 -0.085 5.835 0.085 ;
        RECT 5.665 2.635 5.835 2.805 ;
        RECT 6.125 -0.085 6.295 0.085 ;
        RECT 6.125 2.635 6.295 2.805 ;
        RECT 6.325 1.190 6.495 1.360 ;
        RECT 6.585 -0.085 6.755 0.085 ;
        RECT 6.585 2.635 6.755 2.805 ;
        RECT 6.775 0.425 6.945 0.595 ;
        RECT 6.880 1.530 7.050 1.700 ;
        RECT 7.045 -0.085 7.215 0.085 ;
        RECT 7.045 2.635 7.215 2.805 ;
        RECT 7.220 0.765 7.390 0.935 ;
        RECT 7.505 -0.085 7.675 0.085 ;
        RECT 7.505 2.635 7.675 2.805 ;
        RECT 7.940 0.425 8.110 0.595 ;
        RECT 7.965 -0.085 8.135 0.085 ;
        RECT 7.965 2.635 8.135 2.805 ;
        RECT 7.985 0.850 8.155 1.020 ;
        RECT 8.425 -0.085 8.595 0.085 ;
        RECT 8.425 2.635 8.595 2.805 ;
        RECT 8.885 -0.085 9.055 0.085 ;
        RECT 8.885 2.635 9.055 2.805 ;
        RECT 9.020 0.595 9.190 0.765 ;
        RECT 9.345 -0.085 9.515 0.085 ;
        RECT 9.345 2.635 9.515 2.805 ;
        RECT 9.805 -0.085 9.975 0.085 ;
        RECT 9.805 0.765 9.975 0.935 ;
        RECT 9.805 2.635 9.975 2.805 ;
        RECT 10.265 -0.085 10.435 0.085 ;
        RECT 10.265 2.635 10.435 2.805 ;
      LAYER met1 ;
        RECT 0.980 1.075 1.270 1.120 ;
        RECT 0.980 1.120 1.305 1.305 ;
        RECT 1.165 1.305 1.305 1.460 ;
        RECT 1.165 1.460 3.640 1.470 ;
        RECT 1.165 1.470 3.685 1.600 ;
        RECT 3.355 0.960 3.585 1.250 ;
        RECT 3.400 0.440 4.515 0.580 ;
        RECT 3.400 0.580 3.540 0.960 ;
        RECT 3.455 1.600 3.685 1.760 ;
        RECT 4.165 2.010 4.455 2.055 ;
        RECT 4.165 2.055 4.805 2.095 ;
        RECT 4.165 2.095 5.135 2.195 ;
        RECT 4.165 2.195 4.455 2.240 ;
        RECT 4.225 0.395 4.515 0.440 ;
        RECT 4.225 0.580 4.515 0.625 ;
        RECT 4.665 2.195 5.135 2.280 ;
        RECT 4.845 2.280 5.135 2.325 ;
        RECT 5.025 0.395 5.315 0.440 ;
        RECT 5.025 0.440 6.280 0.580 ;
        RECT 5.025 0.580 5.315 0.625 ;
        RECT 5.025 1.670 5.315 1.800 ;
        RECT 5.025 1.800 5.920 1.880 ;
        RECT 5.025 1.880 7.040 1.900 ;
        RECT 5.145 1.900 7.040 1.940 ;
        RECT 5.780 1.940 7.040 2.020 ;
        RECT 6.140 0.580 6.280 1.120 ;
        RECT 6.140 1.120 6.480 1.130 ;
        RECT 6.140 1.130 6.525 1.260 ;
        RECT 6.295 1.260 6.525 1.420 ;
        RECT 6.715 0.395 7.005 0.440 ;
        RECT 6.715 0.440 8.170 0.580 ;
        RECT 6.715 0.580 7.005 0.625 ;
        RECT 6.850 1.470 7.080 1.760 ;
        RECT 6.850 1.760 7.040 1.880 ;
        RECT 6.895 0.865 7.450 0.965 ;
        RECT 6.895 0.965 7.360 1.005 ;
        RECT 6.895 1.005 7.075 1.230 ;
        RECT 6.895 1.230 7.040 1.470 ;
        RECT 7.160 0.735 7.450 0.865 ;
        RECT 7.880 0.395 8.170 0.440 ;
        RECT 7.880 0.580 8.170 0.625 ;
        RECT 7.925 0.820 8.560 0.920 ;
        RECT 7.925 0.920 8.220 1.005 ;
        RECT 7.925 1.005 8.215 1.050 ;
        RECT 8.080 0.780 8.560 0.820 ;
        RECT 8.420 0.610 9.800 0.735 ;
        RECT 8.420 0.735 10.035 0.750 ;
        RECT 8.420 0.750 8.560 0.780 ;
        RECT 8.960 0.565 9.250 0.610 ;
        RECT 8.960 0.750 9.250 0.795 ;
        RECT 9.660 0.750 10.035 0.920 ;
        RECT 9.745 0.920 10.035 0.965 ;
  END
END sa_cmpgt_1
END LIBRARY
