VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sa_eq2_1
  CLASS CORE ;
  FOREIGN sa_eq2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.820 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.369000 ;
    PORT
      LAYER li1 ;
        RECT 5.875 0.995 6.045 1.105 ;
        RECT 5.875 1.105 6.125 1.275 ;
        RECT 5.875 1.275 6.045 1.325 ;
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
        RECT 4.980 0.995 5.150 1.105 ;
        RECT 4.980 1.105 5.705 1.275 ;
        RECT 4.980 1.275 5.150 1.325 ;
        RECT 5.535 1.275 5.705 1.530 ;
        RECT 5.535 1.530 5.965 1.700 ;
        RECT 6.385 1.445 6.940 1.530 ;
        RECT 6.385 1.530 6.825 1.615 ;
        RECT 6.655 1.360 6.940 1.445 ;
        RECT 6.770 0.995 6.940 1.360 ;
      LAYER mcon ;
        RECT 5.795 1.530 5.965 1.700 ;
        RECT 6.385 1.445 6.555 1.615 ;
      LAYER met1 ;
        RECT 5.735 1.500 6.025 1.545 ;
        RECT 5.735 1.545 6.615 1.645 ;
        RECT 5.735 1.645 6.380 1.685 ;
        RECT 5.735 1.685 6.025 1.730 ;
        RECT 6.240 1.460 6.615 1.545 ;
        RECT 6.325 1.415 6.615 1.460 ;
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
        RECT 0.000 -0.240 7.820 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 7.820 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 8.010 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 7.820 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.447000 ;
    PORT
      LAYER li1 ;
        RECT 3.395 1.530 3.905 1.700 ;
        RECT 3.395 1.700 3.565 1.955 ;
        RECT 3.735 0.655 4.075 0.825 ;
      LAYER mcon ;
        RECT 3.735 0.655 3.905 0.825 ;
        RECT 3.735 1.530 3.905 1.700 ;
      LAYER met1 ;
        RECT 3.705 0.595 3.935 0.885 ;
        RECT 3.705 1.470 3.935 1.760 ;
        RECT 3.750 0.885 3.890 1.470 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 7.820 0.085 ;
        RECT 0.000 2.635 7.820 2.805 ;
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
        RECT 3.010 0.765 3.535 0.935 ;
        RECT 3.365 0.935 3.535 0.995 ;
        RECT 3.365 0.995 3.720 1.275 ;
        RECT 3.395 0.085 3.565 0.545 ;
        RECT 3.550 1.275 3.720 1.325 ;
        RECT 4.030 0.995 4.200 1.105 ;
        RECT 4.030 1.105 4.810 1.275 ;
        RECT 4.030 1.275 4.200 1.325 ;
        RECT 4.255 0.085 4.425 0.545 ;
        RECT 4.255 2.175 4.425 2.635 ;
        RECT 4.640 0.765 4.810 1.105 ;
        RECT 4.825 0.085 4.995 0.545 ;
        RECT 4.825 1.530 5.335 1.700 ;
        RECT 4.825 1.700 4.995 2.145 ;
        RECT 5.165 0.425 5.835 0.765 ;
        RECT 5.615 0.345 5.785 0.425 ;
        RECT 5.615 2.175 5.785 2.635 ;
        RECT 6.135 0.085 6.305 0.545 ;
        RECT 6.135 1.790 7.165 1.955 ;
        RECT 6.135 1.955 6.395 2.040 ;
        RECT 6.135 2.040 6.305 2.120 ;
        RECT 6.225 1.785 7.165 1.790 ;
        RECT 6.565 0.345 6.735 0.510 ;
        RECT 6.565 0.510 6.825 0.680 ;
        RECT 6.565 2.175 6.735 2.635 ;
        RECT 6.655 0.680 6.825 0.765 ;
        RECT 6.995 0.085 7.165 0.545 ;
        RECT 6.995 1.705 7.165 1.785 ;
        RECT 6.995 1.955 7.165 2.035 ;
        RECT 7.110 0.850 7.280 0.995 ;
        RECT 7.110 0.995 7.420 1.190 ;
        RECT 7.250 1.190 7.420 1.325 ;
        RECT 7.335 1.895 7.595 2.065 ;
        RECT 7.425 0.345 7.595 0.510 ;
        RECT 7.425 0.510 7.675 0.680 ;
        RECT 7.425 1.815 7.595 1.895 ;
        RECT 7.425 2.065 7.595 2.145 ;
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
        RECT 3.010 0.765 3.180 0.935 ;
        RECT 3.365 -0.085 3.535 0.085 ;
        RECT 3.365 2.635 3.535 2.805 ;
        RECT 3.825 -0.085 3.995 0.085 ;
        RECT 3.825 2.635 3.995 2.805 ;
        RECT 4.285 -0.085 4.455 0.085 ;
        RECT 4.285 2.635 4.455 2.805 ;
        RECT 4.640 0.765 4.810 0.935 ;
        RECT 4.745 -0.085 4.915 0.085 ;
        RECT 4.745 2.635 4.915 2.805 ;
        RECT 5.165 0.595 5.335 0.765 ;
        RECT 5.165 1.530 5.335 1.700 ;
        RECT 5.205 -0.085 5.375 0.085 ;
        RECT 5.205 2.635 5.375 2.805 ;
        RECT 5.665 -0.085 5.835 0.085 ;
        RECT 5.665 2.635 5.835 2.805 ;
        RECT 6.125 -0.085 6.295 0.085 ;
        RECT 6.125 2.635 6.295 2.805 ;
        RECT 6.585 -0.085 6.755 0.085 ;
        RECT 6.585 2.635 6.755 2.805 ;
        RECT 6.655 0.595 6.825 0.765 ;
        RECT 7.045 -0.085 7.215 0.085 ;
        RECT 7.045 2.635 7.215 2.805 ;
        RECT 7.110 0.850 7.280 1.020 ;
        RECT 7.335 1.895 7.505 2.065 ;
        RECT 7.505 -0.085 7.675 0.085 ;
        RECT 7.505 0.510 7.675 0.680 ;
        RECT 7.505 2.635 7.675 2.805 ;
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
        RECT 2.425 0.610 2.980 0.695 ;
        RECT 2.425 0.695 3.060 0.735 ;
        RECT 2.425 0.735 3.240 0.795 ;
        RECT 2.455 1.470 2.685 1.760 ;
        RECT 2.500 1.260 2.640 1.470 ;
        RECT 2.685 0.795 3.240 0.920 ;
        RECT 2.840 0.920 3.240 0.965 ;
        RECT 2.840 0.965 2.980 1.910 ;
        RECT 4.580 0.735 5.395 0.795 ;
        RECT 4.580 0.795 5.215 0.920 ;
        RECT 4.580 0.920 4.980 0.965 ;
        RECT 4.840 0.965 4.980 1.910 ;
        RECT 4.840 1.910 7.580 2.050 ;
        RECT 4.995 0.610 5.395 0.735 ;
        RECT 5.105 0.565 5.395 0.610 ;
        RECT 5.135 1.470 5.365 1.760 ;
        RECT 5.180 1.120 5.690 1.260 ;
        RECT 5.180 1.260 5.320 1.470 ;
        RECT 5.550 0.780 7.265 0.790 ;
        RECT 5.550 0.790 7.310 0.920 ;
        RECT 5.550 0.920 5.690 1.120 ;
        RECT 6.625 0.535 6.855 0.780 ;
        RECT 7.080 0.920 7.310 1.080 ;
        RECT 7.275 1.865 7.580 1.910 ;
        RECT 7.275 2.050 7.565 2.095 ;
        RECT 7.440 1.290 7.660 1.430 ;
        RECT 7.440 1.430 7.580 1.865 ;
        RECT 7.475 0.450 7.705 0.740 ;
        RECT 7.520 0.740 7.660 1.290 ;
  END
END sa_eq2_1
END LIBRARY
