VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sa_xnor2_1
  CLASS CORE ;
  FOREIGN sa_xnor2_1 ;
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
        RECT 0.405 0.995 0.575 1.105 ;
        RECT 0.405 1.105 0.715 1.325 ;
        RECT 0.530 1.325 0.715 1.530 ;
        RECT 0.530 1.530 1.895 1.615 ;
        RECT 0.545 1.615 1.895 1.700 ;
        RECT 1.725 0.995 1.895 1.530 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.460500 ;
    PORT
      LAYER li1 ;
        RECT 0.885 0.995 1.055 1.020 ;
        RECT 0.885 1.020 1.555 1.190 ;
        RECT 0.885 1.190 1.130 1.275 ;
        RECT 0.885 1.275 1.055 1.325 ;
        RECT 2.065 1.020 2.375 1.190 ;
        RECT 2.205 0.995 2.375 1.020 ;
        RECT 2.205 1.190 2.375 1.325 ;
      LAYER mcon ;
        RECT 1.385 1.020 1.555 1.190 ;
        RECT 2.065 1.020 2.235 1.190 ;
      LAYER met1 ;
        RECT 1.325 0.990 1.615 1.035 ;
        RECT 1.325 1.035 2.295 1.175 ;
        RECT 1.325 1.175 1.615 1.220 ;
        RECT 2.005 0.990 2.295 1.035 ;
        RECT 2.005 1.175 2.295 1.220 ;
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.452250 ;
    PORT
      LAYER li1 ;
        RECT 2.125 1.785 2.600 1.955 ;
        RECT 2.430 1.530 2.635 1.700 ;
        RECT 2.430 1.700 2.600 1.785 ;
        RECT 2.770 0.655 3.110 0.825 ;
      LAYER mcon ;
        RECT 2.465 1.530 2.635 1.700 ;
        RECT 2.770 0.655 2.940 0.825 ;
      LAYER met1 ;
        RECT 2.435 1.470 2.665 1.760 ;
        RECT 2.480 1.120 2.675 1.260 ;
        RECT 2.480 1.260 2.620 1.470 ;
        RECT 2.535 0.780 2.970 0.885 ;
        RECT 2.535 0.885 2.925 0.920 ;
        RECT 2.535 0.920 2.675 1.120 ;
        RECT 2.740 0.595 2.970 0.780 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 3.220 0.085 ;
        RECT 0.000 2.635 3.220 2.805 ;
        RECT 0.145 0.655 0.360 0.825 ;
        RECT 0.190 0.345 0.360 0.655 ;
        RECT 0.190 2.045 0.360 2.125 ;
        RECT 0.190 2.125 0.450 2.295 ;
        RECT 0.190 2.295 0.360 2.375 ;
        RECT 0.620 2.175 0.790 2.635 ;
        RECT 1.050 0.085 1.220 0.545 ;
        RECT 1.050 2.045 1.220 2.125 ;
        RECT 1.050 2.125 1.400 2.295 ;
        RECT 1.050 2.295 1.220 2.375 ;
        RECT 1.570 0.430 1.740 0.510 ;
        RECT 1.570 0.510 1.830 0.680 ;
        RECT 1.570 0.680 1.740 0.760 ;
        RECT 1.570 2.175 1.740 2.635 ;
        RECT 2.000 0.085 2.170 0.545 ;
        RECT 2.340 0.425 2.600 0.595 ;
        RECT 2.430 0.345 2.600 0.425 ;
        RECT 2.430 0.595 2.600 0.675 ;
        RECT 2.685 0.995 2.855 1.190 ;
        RECT 2.685 1.190 2.975 1.360 ;
        RECT 2.805 1.360 3.030 1.530 ;
        RECT 2.860 2.175 3.030 2.635 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 0.655 0.315 0.825 ;
        RECT 0.145 2.635 0.315 2.805 ;
        RECT 0.280 2.125 0.450 2.295 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 2.635 0.775 2.805 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 2.635 1.235 2.805 ;
        RECT 1.230 2.125 1.400 2.295 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 2.635 1.695 2.805 ;
        RECT 1.660 0.510 1.830 0.680 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 1.985 2.635 2.155 2.805 ;
        RECT 2.340 0.425 2.510 0.595 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.445 2.635 2.615 2.805 ;
        RECT 2.860 1.360 3.030 1.530 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 2.905 2.635 3.075 2.805 ;
      LAYER met1 ;
        RECT 0.115 0.595 0.345 0.885 ;
        RECT 0.160 0.885 0.300 1.800 ;
        RECT 0.160 1.800 0.435 1.940 ;
        RECT 0.220 2.095 0.510 2.140 ;
        RECT 0.220 2.140 3.015 2.280 ;
        RECT 0.220 2.280 0.510 2.325 ;
        RECT 0.295 1.940 0.435 2.095 ;
        RECT 1.170 2.095 1.460 2.140 ;
        RECT 1.170 2.280 1.460 2.325 ;
        RECT 1.600 0.480 1.890 0.525 ;
        RECT 1.600 0.525 2.570 0.625 ;
        RECT 1.600 0.625 2.370 0.665 ;
        RECT 1.600 0.665 1.890 0.710 ;
        RECT 2.230 0.440 2.570 0.525 ;
        RECT 2.280 0.395 2.570 0.440 ;
        RECT 2.830 1.300 3.060 1.590 ;
        RECT 2.875 1.590 3.015 2.140 ;
  END
END sa_xnor2_1
END LIBRARY
