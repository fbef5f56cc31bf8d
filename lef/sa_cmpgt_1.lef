VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sa_cmpgt_1
  CLASS CORE ;
  FOREIGN sa_cmpgt_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.740 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN EQ_in
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.291000 ;
    PORT
      LAYER li1 ;
        RECT 4.800 0.995 4.970 1.105 ;
        RECT 4.800 1.105 5.015 1.275 ;
        RECT 4.800 1.275 4.970 1.325 ;
        RECT 5.850 0.995 6.020 1.615 ;
      LAYER mcon ;
        RECT 4.845 1.105 5.015 1.275 ;
        RECT 5.850 1.445 6.020 1.615 ;
      LAYER met1 ;
        RECT 4.785 1.075 5.075 1.120 ;
        RECT 4.785 1.120 5.850 1.260 ;
        RECT 4.785 1.260 5.075 1.305 ;
        RECT 5.710 1.260 5.850 1.415 ;
        RECT 5.710 1.415 6.080 1.600 ;
        RECT 5.790 1.600 6.080 1.645 ;
    END
  END EQ_in
  PIN GT_in
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.165000 ;
    PORT
      LAYER li1 ;
        RECT 7.230 1.445 7.460 1.615 ;
        RECT 7.290 0.995 7.460 1.445 ;
    END
  END GT_in
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.511500 ;
    PORT
      LAYER li1 ;
        RECT 0.880 0.995 1.050 1.105 ;
        RECT 0.880 1.105 1.470 1.275 ;
        RECT 0.880 1.275 1.050 1.325 ;
        RECT 2.485 1.105 2.840 1.275 ;
        RECT 2.670 0.995 2.840 1.105 ;
        RECT 2.670 1.275 2.840 1.325 ;
        RECT 6.330 0.995 6.500 1.105 ;
        RECT 6.330 1.105 6.510 1.275 ;
        RECT 6.330 1.275 6.500 1.325 ;
      LAYER mcon ;
        RECT 1.300 1.105 1.470 1.275 ;
        RECT 2.485 1.105 2.655 1.275 ;
        RECT 6.340 1.105 6.510 1.275 ;
      LAYER met1 ;
        RECT 1.240 1.075 1.530 1.120 ;
        RECT 1.240 1.120 3.320 1.205 ;
        RECT 1.240 1.205 4.205 1.260 ;
        RECT 1.240 1.260 1.530 1.305 ;
        RECT 2.425 1.075 2.715 1.120 ;
        RECT 2.425 1.260 2.715 1.305 ;
        RECT 3.180 1.260 3.995 1.345 ;
        RECT 3.855 1.120 4.205 1.205 ;
        RECT 4.065 0.780 6.370 0.920 ;
        RECT 4.065 0.920 4.205 1.120 ;
        RECT 6.230 0.920 6.370 1.075 ;
        RECT 6.230 1.075 6.570 1.260 ;
        RECT 6.280 1.260 6.570 1.305 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.346500 ;
    PORT
      LAYER li1 ;
        RECT 1.775 0.765 1.945 1.325 ;
    END
  END B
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
  PIN EQ_out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.447000 ;
    PORT
      LAYER li1 ;
        RECT 3.500 0.765 3.670 1.530 ;
        RECT 3.500 1.530 3.790 1.700 ;
        RECT 3.620 1.700 3.790 1.865 ;
        RECT 3.960 0.425 4.220 0.595 ;
        RECT 4.050 0.345 4.220 0.425 ;
        RECT 4.050 0.595 4.220 0.675 ;
      LAYER mcon ;
        RECT 3.500 0.765 3.670 0.935 ;
        RECT 3.960 0.425 4.130 0.595 ;
      LAYER met1 ;
        RECT 3.470 0.705 3.700 0.995 ;
        RECT 3.515 0.440 4.190 0.580 ;
        RECT 3.515 0.580 3.700 0.705 ;
        RECT 3.900 0.395 4.190 0.440 ;
        RECT 3.900 0.580 4.190 0.625 ;
    END
  END EQ_out
  PIN GT_out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.437250 ;
    PORT
      LAYER li1 ;
        RECT 7.645 1.105 7.950 1.275 ;
        RECT 7.780 0.655 8.215 0.825 ;
        RECT 7.780 0.825 7.950 1.105 ;
        RECT 7.780 1.275 7.950 1.530 ;
        RECT 7.780 1.530 8.135 1.700 ;
        RECT 7.965 1.700 8.135 1.865 ;
    END
  END GT_out
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 8.740 0.085 ;
        RECT 0.000 2.635 8.740 2.805 ;
        RECT 0.145 0.595 0.395 0.765 ;
        RECT 0.145 1.530 2.285 1.700 ;
        RECT 0.225 0.345 0.395 0.595 ;
        RECT 0.225 1.700 0.395 1.865 ;
        RECT 0.400 0.995 0.710 1.190 ;
        RECT 0.400 1.190 0.570 1.325 ;
        RECT 0.540 0.935 0.710 0.995 ;
        RECT 0.655 0.085 0.825 0.545 ;
        RECT 0.655 1.960 0.825 2.040 ;
        RECT 0.655 2.040 0.915 2.210 ;
        RECT 0.655 2.210 0.825 2.290 ;
        RECT 0.995 0.595 1.255 0.765 ;
        RECT 1.085 0.345 1.255 0.595 ;
        RECT 1.085 2.175 1.255 2.635 ;
        RECT 1.425 2.040 1.685 2.210 ;
        RECT 1.515 1.960 1.685 2.040 ;
        RECT 1.515 2.210 1.685 2.290 ;
        RECT 1.775 0.085 1.945 0.545 ;
        RECT 1.855 1.870 2.205 2.040 ;
        RECT 2.035 2.040 2.205 2.325 ;
        RECT 2.115 0.425 3.315 0.595 ;
        RECT 2.115 0.595 2.285 1.530 ;
        RECT 2.825 0.345 2.995 0.425 ;
        RECT 2.825 0.595 3.315 0.675 ;
        RECT 2.825 2.175 2.995 2.635 ;
        RECT 3.145 0.675 3.315 1.955 ;
        RECT 3.620 0.085 3.790 0.545 ;
        RECT 3.840 0.995 4.010 1.105 ;
        RECT 3.840 1.105 4.130 1.325 ;
        RECT 3.960 1.325 4.130 1.785 ;
        RECT 3.960 1.785 5.125 1.955 ;
        RECT 3.960 1.955 4.335 2.125 ;
        RECT 4.320 0.995 4.490 1.615 ;
        RECT 4.505 0.085 4.675 0.545 ;
        RECT 4.505 2.175 4.675 2.635 ;
        RECT 4.955 0.345 5.125 0.655 ;
        RECT 4.955 0.655 5.310 0.765 ;
        RECT 4.955 0.765 5.375 0.825 ;
        RECT 4.955 1.530 5.375 1.615 ;
        RECT 4.955 1.615 5.310 1.700 ;
        RECT 4.955 1.700 5.125 1.785 ;
        RECT 4.955 1.955 5.125 2.375 ;
        RECT 5.140 0.825 5.375 0.935 ;
        RECT 5.140 1.445 5.375 1.530 ;
        RECT 5.205 0.935 5.375 1.445 ;
        RECT 5.695 0.345 5.865 0.425 ;
        RECT 5.695 0.425 6.830 0.595 ;
        RECT 5.695 0.595 5.865 0.675 ;
        RECT 5.695 2.175 5.865 2.635 ;
        RECT 6.125 1.785 7.170 1.955 ;
        RECT 6.125 1.955 6.385 2.035 ;
        RECT 6.125 2.035 6.295 2.115 ;
        RECT 6.555 2.175 6.725 2.635 ;
        RECT 6.770 1.445 6.980 1.615 ;
        RECT 6.810 0.995 6.980 1.445 ;
        RECT 7.000 0.085 7.170 0.545 ;
        RECT 7.000 1.955 7.170 2.115 ;
        RECT 7.340 0.295 7.695 0.465 ;
        RECT 7.340 0.465 7.510 0.595 ;
        RECT 7.445 1.875 7.615 1.955 ;
        RECT 7.445 1.955 7.795 2.125 ;
        RECT 7.445 2.125 7.615 2.205 ;
        RECT 8.120 0.995 8.595 1.190 ;
        RECT 8.120 1.190 8.475 1.360 ;
        RECT 8.305 1.360 8.475 1.955 ;
        RECT 8.395 0.085 8.565 0.545 ;
        RECT 8.395 2.175 8.565 2.635 ;
        RECT 8.425 0.765 8.595 0.995 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 0.595 0.315 0.765 ;
        RECT 0.145 1.530 0.315 1.700 ;
        RECT 0.145 2.635 0.315 2.805 ;
        RECT 0.540 0.935 0.710 1.105 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 2.635 0.775 2.805 ;
        RECT 0.745 2.040 0.915 2.210 ;
        RECT 0.995 0.595 1.165 0.765 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 2.635 1.235 2.805 ;
        RECT 1.425 2.040 1.595 2.210 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 2.635 1.695 2.805 ;
        RECT 1.855 1.870 2.025 2.040 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 1.985 2.635 2.155 2.805 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.445 2.635 2.615 2.805 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 2.905 2.635 3.075 2.805 ;
        RECT 3.145 1.785 3.315 1.955 ;
        RECT 3.365 -0.085 3.535 0.085 ;
        RECT 3.365 2.635 3.535 2.805 ;
        RECT 3.825 -0.085 3.995 0.085 ;
        RECT 3.825 2.635 3.995 2.805 ;
        RECT 4.285 -0.085 4.455 0.085 ;
        RECT 4.285 2.635 4.455 2.805 ;
        RECT 4.320 1.445 4.490 1.615 ;
        RECT 4.745 -0.085 4.915 0.085 ;
        RECT 4.745 2.635 4.915 2.805 ;
        RECT 5.205 -0.085 5.375 0.085 ;
        RECT 5.205 2.635 5.375 2.805 ;
        RECT 5.665 -0.085 5.835 0.085 ;
        RECT 5.665 2.635 5.835 2.805 ;
        RECT 6.125 -0.085 6.295 0.085 ;
        RECT 6.125 2.635 6.295 2.805 ;
        RECT 6.585 -0.085 6.755 0.085 ;
        RECT 6.585 2.635 6.755 2.805 ;
        RECT 6.660 0.425 6.830 0.595 ;
        RECT 6.770 1.445 6.940 1.615 ;
        RECT 7.045 -0.085 7.215 0.085 ;
        RECT 7.045 2.635 7.215 2.805 ;
        RECT 7.340 0.425 7.510 0.595 ;
        RECT 7.505 -0.085 7.675 0.085 ;
        RECT 7.505 2.635 7.675 2.805 ;
        RECT 7.625 1.955 7.795 2.125 ;
        RECT 7.965 -0.085 8.135 0.085 ;
        RECT 7.965 2.635 8.135 2.805 ;
        RECT 8.305 1.785 8.475 1.955 ;
        RECT 8.425 -0.085 8.595 0.085 ;
        RECT 8.425 0.765 8.595 0.935 ;
        RECT 8.425 2.635 8.595 2.805 ;
      LAYER met1 ;
        RECT 0.115 0.535 0.345 0.825 ;
        RECT 0.115 1.470 0.345 1.760 ;
        RECT 0.160 0.825 0.300 1.470 ;
        RECT 0.510 0.875 0.740 1.165 ;
        RECT 0.555 0.695 1.195 0.825 ;
        RECT 0.555 0.825 1.150 0.835 ;
        RECT 0.555 0.835 0.740 0.875 ;
        RECT 0.685 2.010 0.975 2.055 ;
        RECT 0.685 2.055 1.655 2.195 ;
        RECT 0.685 2.195 0.975 2.240 ;
        RECT 0.940 0.835 1.080 1.460 ;
        RECT 0.940 1.460 2.010 1.600 ;
        RECT 0.965 0.535 1.195 0.695 ;
        RECT 1.365 2.010 1.655 2.055 ;
        RECT 1.365 2.195 1.655 2.240 ;
        RECT 1.825 1.810 2.055 2.100 ;
        RECT 1.870 1.600 2.010 1.810 ;
        RECT 3.085 1.755 3.375 1.800 ;
        RECT 3.085 1.800 3.400 1.880 ;
        RECT 3.085 1.880 6.835 1.940 ;
        RECT 3.085 1.940 4.440 1.985 ;
        RECT 3.260 1.985 4.440 2.020 ;
        RECT 4.260 1.415 4.550 1.645 ;
        RECT 4.300 1.645 4.440 1.800 ;
        RECT 4.300 1.800 6.835 1.880 ;
        RECT 6.600 0.395 6.890 0.440 ;
        RECT 6.600 0.440 7.600 0.580 ;
        RECT 6.600 0.580 6.890 0.625 ;
        RECT 6.695 1.460 7.000 1.645 ;
        RECT 6.695 1.645 6.835 1.800 ;
        RECT 6.710 1.415 7.000 1.460 ;
        RECT 7.280 0.395 7.570 0.440 ;
        RECT 7.280 0.580 7.600 0.610 ;
        RECT 7.280 0.610 7.780 0.625 ;
        RECT 7.460 0.625 7.780 0.750 ;
        RECT 7.595 1.895 8.535 1.940 ;
        RECT 7.595 1.940 7.825 2.185 ;
        RECT 7.640 0.750 7.780 0.780 ;
        RECT 7.640 0.780 8.655 0.920 ;
        RECT 7.640 1.800 8.535 1.895 ;
        RECT 8.245 1.755 8.535 1.800 ;
        RECT 8.245 1.940 8.535 1.985 ;
        RECT 8.365 0.735 8.655 0.780 ;
        RECT 8.365 0.920 8.655 0.965 ;
  END
END sa_cmpgt_1
END LIBRARY
