VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;


MACRO vo_dfftm_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN vo_dfftm_1 0 0 ;
  SIZE 9.600 BY 5.040 ;
  SYMMETRY X Y ;
  SITE vo_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.995 1.525 2.245 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.995 2.545 2.245 ;
    END
  END D
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.455 2.415 9.505 2.635 ;
    END
  END SLEEP
  PIN PARK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.455 3.255 9.505 3.595 ;
    END
  END PARK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.690 0.470 7.850 4.550 ;
        RECT 7.690 1.995 8.065 2.205 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.690 9.600 0.990 ;
    END
  END VGND
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 9.600 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 9.600 0.240 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 8.760 0.240 8.920 1.200 ;
      RECT 0.550 0.470 0.710 1.200 ;
      RECT 1.060 0.470 1.220 0.695 ;
      RECT 1.570 0.470 1.730 1.200 ;
      RECT 7.180 0.470 7.340 0.695 ;
      RECT 2.080 0.480 2.240 0.695 ;
      RECT 2.590 0.480 2.750 1.200 ;
      RECT 3.100 0.480 3.260 1.200 ;
      RECT 4.120 0.480 4.280 0.695 ;
      RECT 5.140 0.480 5.300 1.200 ;
      RECT 6.160 0.480 6.320 0.695 ;
      RECT 8.250 0.490 8.410 0.695 ;
      RECT 4.630 0.570 4.790 1.200 ;
      RECT 6.670 0.570 6.830 1.200 ;
      RECT 1.035 0.695 1.245 0.985 ;
      RECT 2.055 0.695 2.265 0.985 ;
      RECT 4.095 0.695 4.305 0.985 ;
      RECT 6.135 0.695 6.345 0.985 ;
      RECT 7.155 0.695 7.365 0.985 ;
      RECT 8.225 0.695 8.435 0.985 ;
      RECT 1.060 0.985 1.220 1.070 ;
      RECT 7.180 0.985 7.340 1.070 ;
      RECT 8.250 0.985 8.410 2.110 ;
      RECT 0.525 1.200 0.735 1.490 ;
      RECT 1.545 1.200 1.755 1.490 ;
      RECT 2.565 1.200 2.775 1.490 ;
      RECT 3.075 1.200 3.285 1.490 ;
      RECT 4.605 1.200 4.815 1.490 ;
      RECT 5.115 1.200 5.325 1.490 ;
      RECT 6.645 1.200 6.855 1.490 ;
      RECT 8.735 1.200 8.945 1.490 ;
      RECT 8.760 1.490 8.920 2.110 ;
      RECT 4.565 1.670 4.855 1.880 ;
      RECT 6.605 1.670 6.895 1.880 ;
      RECT 3.815 1.695 4.565 1.855 ;
      RECT 5.855 1.695 6.605 1.855 ;
      RECT 6.895 1.695 7.390 1.855 ;
      RECT 3.035 2.060 3.325 2.270 ;
      RECT 5.075 2.060 5.365 2.270 ;
      RECT 3.325 2.085 4.585 2.245 ;
      RECT 5.365 2.085 6.625 2.245 ;
      RECT 1.505 2.450 1.795 2.660 ;
      RECT 0.755 2.475 1.505 2.635 ;
      RECT 1.795 2.475 5.605 2.635 ;
      RECT 0.485 2.930 0.775 3.140 ;
      RECT 0.775 2.955 5.605 3.115 ;
      RECT 1.545 3.370 1.755 3.410 ;
      RECT 1.505 3.410 1.795 3.620 ;
      RECT 1.795 3.435 5.095 3.595 ;
      RECT 0.525 3.610 0.735 4.550 ;
      RECT 1.060 3.610 1.220 4.800 ;
      RECT 6.645 3.610 6.855 4.550 ;
      RECT 7.180 3.610 7.340 4.800 ;
      RECT 1.545 3.620 1.755 4.550 ;
      RECT 4.605 3.900 4.815 4.500 ;
      RECT 2.080 4.020 2.240 4.800 ;
      RECT 2.565 4.020 2.775 4.620 ;
      RECT 3.075 4.130 3.285 4.560 ;
      RECT 5.115 4.130 5.325 4.560 ;
      RECT 8.225 4.130 8.435 4.560 ;
      RECT 8.735 4.130 8.945 4.560 ;
      RECT 4.120 4.300 4.280 4.800 ;
      RECT 6.160 4.300 6.320 4.800 ;
    LAYER Metal2 ;
      RECT 8.230 0.990 8.430 4.420 ;
      RECT 0.530 1.200 0.730 3.900 ;
      RECT 1.550 1.200 1.750 3.660 ;
      RECT 2.570 1.200 2.770 4.310 ;
      RECT 3.080 1.200 3.280 4.420 ;
      RECT 4.610 1.200 4.810 4.190 ;
      RECT 5.120 1.200 5.320 4.420 ;
      RECT 6.650 1.200 6.850 3.900 ;
      RECT 8.740 1.200 8.940 4.420 ;
  END
END vo_dfftm_1

END LIBRARY
