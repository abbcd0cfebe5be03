# volga.lef: assembled by `volga views` (volga.views.lef) from build/lef/vo_site.lef, build/lef/vo_inv_2.lef, build/lef/vo_tap.lef, build/lef/vo_fill_1.lef, build/lef/vo_fsw_8.lef, build/lef/vo_dff_1.lef, build/lef/vo_dfftm_1.lef, build/lef/vo_dand4_1.lef, build/lef/vo_iso_1.lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE vo_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 5.040 ;
END vo_site

MACRO vo_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN vo_inv_2 0 0 ;
  SIZE 1.440 BY 5.040 ;
  SYMMETRY X Y ;
  SITE vo_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.090 2.160 0.585 2.580 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 0.480 1.055 4.340 ;
        RECT 0.855 2.100 1.065 2.940 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 1.440 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.385 0.240 0.545 1.740 ;
      RECT 0.385 2.850 0.545 4.800 ;
  END
END vo_inv_2

MACRO vo_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN vo_tap 0 0 ;
  SIZE 0.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE vo_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 0.960 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.180 0.240 0.780 0.585 ;
      RECT 0.180 4.150 0.780 4.800 ;
  END
END vo_tap

MACRO vo_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN vo_fill_1 0 0 ;
  SIZE 0.480 BY 5.040 ;
  SYMMETRY X Y ;
  SITE vo_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 0.480 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VSS
END vo_fill_1

MACRO vo_fsw_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN vo_fsw_8 0 0 ;
  SIZE 12.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE vo_site ;
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.755 3.280 11.825 3.490 ;
    END
  END SLEEP
  PIN PARK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 2.440 3.110 2.650 ;
        RECT 2.950 2.330 3.110 2.650 ;
    END
  END PARK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.690 12.960 0.990 ;
    END
  END VGND
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 12.960 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 12.960 0.240 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.560 0.240 2.720 2.220 ;
      RECT 5.390 0.240 5.550 2.930 ;
      RECT 7.050 0.240 7.210 2.930 ;
      RECT 8.710 0.240 8.870 2.930 ;
      RECT 10.370 0.240 10.530 2.930 ;
      RECT 12.030 0.240 12.190 2.930 ;
      RECT 3.315 0.695 3.525 0.985 ;
      RECT 3.825 0.695 4.035 0.985 ;
      RECT 6.195 0.695 6.405 0.985 ;
      RECT 7.855 0.695 8.065 0.985 ;
      RECT 9.515 0.695 9.725 0.985 ;
      RECT 11.175 0.695 11.385 0.985 ;
      RECT 3.340 0.985 3.500 2.220 ;
      RECT 3.850 0.985 4.010 2.190 ;
      RECT 6.220 0.985 6.380 2.930 ;
      RECT 7.880 0.985 8.040 2.930 ;
      RECT 9.540 0.985 9.700 2.930 ;
      RECT 11.200 0.985 11.360 2.930 ;
  END
END vo_fsw_8

MACRO vo_dff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN vo_dff_1 0 0 ;
  SIZE 8.160 BY 5.040 ;
  SYMMETRY X Y ;
  SITE vo_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.995 1.285 2.245 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.995 2.305 2.245 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.450 0.470 7.610 4.550 ;
        RECT 7.450 1.995 7.825 2.205 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 8.160 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 8.160 0.240 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.820 0.240 0.980 1.070 ;
      RECT 1.840 0.240 2.000 0.740 ;
      RECT 3.880 0.240 4.040 0.740 ;
      RECT 5.920 0.240 6.080 0.740 ;
      RECT 6.940 0.240 7.100 1.070 ;
      RECT 0.310 0.470 0.470 1.200 ;
      RECT 1.330 0.470 1.490 1.200 ;
      RECT 2.350 0.480 2.510 1.200 ;
      RECT 2.860 0.480 3.020 1.200 ;
      RECT 4.900 0.480 5.060 1.200 ;
      RECT 4.390 0.570 4.550 1.200 ;
      RECT 6.430 0.570 6.590 1.200 ;
      RECT 0.285 1.200 0.495 1.490 ;
      RECT 1.305 1.200 1.515 1.490 ;
      RECT 2.325 1.200 2.535 1.490 ;
      RECT 2.835 1.200 3.045 1.490 ;
      RECT 4.365 1.200 4.575 1.490 ;
      RECT 4.875 1.200 5.085 1.490 ;
      RECT 6.405 1.200 6.615 1.490 ;
      RECT 4.325 1.670 4.615 1.880 ;
      RECT 6.365 1.670 6.655 1.880 ;
      RECT 3.575 1.695 4.325 1.855 ;
      RECT 5.615 1.695 6.365 1.855 ;
      RECT 6.655 1.695 7.150 1.855 ;
      RECT 2.795 2.060 3.085 2.270 ;
      RECT 4.835 2.060 5.125 2.270 ;
      RECT 3.085 2.085 4.345 2.245 ;
      RECT 5.125 2.085 6.385 2.245 ;
      RECT 1.265 2.450 1.555 2.660 ;
      RECT 0.515 2.475 1.265 2.635 ;
      RECT 1.555 2.475 5.365 2.635 ;
      RECT 0.245 2.930 0.535 3.140 ;
      RECT 0.535 2.955 5.365 3.115 ;
      RECT 1.305 3.370 1.515 3.410 ;
      RECT 1.265 3.410 1.555 3.620 ;
      RECT 1.555 3.435 4.855 3.595 ;
      RECT 0.285 3.610 0.495 4.550 ;
      RECT 0.820 3.610 0.980 4.800 ;
      RECT 6.405 3.610 6.615 4.550 ;
      RECT 6.940 3.610 7.100 4.800 ;
      RECT 1.305 3.620 1.515 4.550 ;
      RECT 4.365 3.900 4.575 4.500 ;
      RECT 1.840 4.020 2.000 4.800 ;
      RECT 2.325 4.020 2.535 4.620 ;
      RECT 2.835 4.130 3.045 4.560 ;
      RECT 4.875 4.130 5.085 4.560 ;
      RECT 3.880 4.300 4.040 4.800 ;
      RECT 5.920 4.300 6.080 4.800 ;
    LAYER Metal2 ;
      RECT 0.290 1.200 0.490 3.900 ;
      RECT 1.310 1.200 1.510 3.660 ;
      RECT 2.330 1.200 2.530 4.310 ;
      RECT 2.840 1.200 3.040 4.420 ;
      RECT 4.370 1.200 4.570 4.190 ;
      RECT 4.880 1.200 5.080 4.420 ;
      RECT 6.410 1.200 6.610 3.900 ;
  END
END vo_dff_1

MACRO vo_dfftm_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN vo_dfftm_1 0 0 ;
  SIZE 10.080 BY 5.040 ;
  SYMMETRY X Y ;
  SITE vo_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.995 1.285 2.245 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.995 2.305 2.245 ;
    END
  END D
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.215 2.415 9.265 2.635 ;
    END
  END SLEEP
  PIN PARK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.215 3.255 9.745 3.595 ;
    END
  END PARK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.450 0.470 7.610 4.550 ;
        RECT 7.450 1.995 7.825 2.205 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.690 10.080 0.990 ;
    END
  END VGND
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 10.080 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 10.080 0.240 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 8.520 0.240 8.680 1.200 ;
      RECT 0.310 0.470 0.470 1.200 ;
      RECT 0.820 0.470 0.980 0.695 ;
      RECT 1.330 0.470 1.490 1.200 ;
      RECT 6.940 0.470 7.100 0.695 ;
      RECT 1.840 0.480 2.000 0.695 ;
      RECT 2.350 0.480 2.510 1.200 ;
      RECT 2.860 0.480 3.020 1.200 ;
      RECT 3.880 0.480 4.040 0.695 ;
      RECT 4.900 0.480 5.060 1.200 ;
      RECT 5.920 0.480 6.080 0.695 ;
      RECT 8.010 0.490 8.170 0.695 ;
      RECT 4.390 0.570 4.550 1.200 ;
      RECT 6.430 0.570 6.590 1.200 ;
      RECT 0.795 0.695 1.005 0.985 ;
      RECT 1.815 0.695 2.025 0.985 ;
      RECT 3.855 0.695 4.065 0.985 ;
      RECT 5.895 0.695 6.105 0.985 ;
      RECT 6.915 0.695 7.125 0.985 ;
      RECT 7.985 0.695 8.195 0.985 ;
      RECT 0.820 0.985 0.980 1.070 ;
      RECT 6.940 0.985 7.100 1.070 ;
      RECT 8.010 0.985 8.170 2.110 ;
      RECT 0.285 1.200 0.495 1.490 ;
      RECT 1.305 1.200 1.515 1.490 ;
      RECT 2.325 1.200 2.535 1.490 ;
      RECT 2.835 1.200 3.045 1.490 ;
      RECT 4.365 1.200 4.575 1.490 ;
      RECT 4.875 1.200 5.085 1.490 ;
      RECT 6.405 1.200 6.615 1.490 ;
      RECT 8.495 1.200 8.705 1.490 ;
      RECT 8.520 1.490 8.680 2.110 ;
      RECT 4.325 1.670 4.615 1.880 ;
      RECT 6.365 1.670 6.655 1.880 ;
      RECT 3.575 1.695 4.325 1.855 ;
      RECT 5.615 1.695 6.365 1.855 ;
      RECT 6.655 1.695 7.150 1.855 ;
      RECT 2.795 2.060 3.085 2.270 ;
      RECT 4.835 2.060 5.125 2.270 ;
      RECT 3.085 2.085 4.345 2.245 ;
      RECT 5.125 2.085 6.385 2.245 ;
      RECT 1.265 2.450 1.555 2.660 ;
      RECT 0.515 2.475 1.265 2.635 ;
      RECT 1.555 2.475 5.365 2.635 ;
      RECT 0.245 2.930 0.535 3.140 ;
      RECT 0.535 2.955 5.365 3.115 ;
      RECT 1.305 3.370 1.515 3.410 ;
      RECT 1.265 3.410 1.555 3.620 ;
      RECT 1.555 3.435 4.855 3.595 ;
      RECT 0.285 3.610 0.495 4.550 ;
      RECT 0.820 3.610 0.980 4.800 ;
      RECT 6.405 3.610 6.615 4.550 ;
      RECT 6.940 3.610 7.100 4.800 ;
      RECT 1.305 3.620 1.515 4.550 ;
      RECT 4.365 3.900 4.575 4.500 ;
      RECT 1.840 4.020 2.000 4.800 ;
      RECT 2.325 4.020 2.535 4.620 ;
      RECT 2.835 4.130 3.045 4.560 ;
      RECT 4.875 4.130 5.085 4.560 ;
      RECT 7.985 4.130 8.195 4.560 ;
      RECT 8.495 4.130 8.705 4.560 ;
      RECT 3.880 4.300 4.040 4.800 ;
      RECT 5.920 4.300 6.080 4.800 ;
    LAYER Metal2 ;
      RECT 7.990 0.990 8.190 4.420 ;
      RECT 0.290 1.200 0.490 3.900 ;
      RECT 1.310 1.200 1.510 3.660 ;
      RECT 2.330 1.200 2.530 4.310 ;
      RECT 2.840 1.200 3.040 4.420 ;
      RECT 4.370 1.200 4.570 4.190 ;
      RECT 4.880 1.200 5.080 4.420 ;
      RECT 6.410 1.200 6.610 3.900 ;
      RECT 8.500 1.200 8.700 4.420 ;
  END
END vo_dfftm_1

MACRO vo_dand4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN vo_dand4_1 0 0 ;
  SIZE 3.840 BY 5.040 ;
  SYMMETRY X Y ;
  SITE vo_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.895 1.815 3.505 2.025 ;
    END
  END CLK
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.450 3.735 2.065 3.945 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.930 3.255 2.545 3.465 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.240 2.775 3.025 2.985 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 2.295 2.810 2.505 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.520 0.470 4.550 ;
        RECT 0.310 3.255 1.400 3.465 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.690 3.840 0.990 ;
    END
  END VGND
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 3.840 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 3.840 0.240 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.820 0.240 0.980 0.780 ;
      RECT 1.330 0.430 1.490 1.200 ;
      RECT 3.175 0.555 3.385 0.985 ;
      RECT 3.200 0.985 3.360 1.495 ;
      RECT 1.330 1.200 1.545 1.265 ;
      RECT 0.650 1.215 0.810 1.265 ;
      RECT 0.650 1.265 1.335 1.425 ;
      RECT 1.335 1.265 1.545 1.490 ;
      RECT 0.650 1.425 0.810 1.475 ;
      RECT 3.255 2.025 3.465 3.760 ;
      RECT 0.820 3.660 0.980 4.800 ;
      RECT 2.245 3.760 3.465 3.920 ;
      RECT 1.760 4.260 1.920 4.520 ;
      RECT 2.270 4.260 2.430 4.800 ;
      RECT 1.295 4.285 1.760 4.495 ;
    LAYER Metal2 ;
      RECT 1.340 1.200 1.540 4.535 ;
  END
END vo_dand4_1

MACRO vo_iso_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN vo_iso_1 0 0 ;
  SIZE 2.400 BY 5.040 ;
  SYMMETRY X Y ;
  SITE vo_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.885 0.585 2.315 ;
    END
  END A
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.160 1.955 1.545 2.245 ;
    END
  END SLEEP
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.840 0.470 2.000 4.550 ;
        RECT 1.815 1.955 2.025 2.245 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 2.400 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.330 0.240 1.490 1.020 ;
      RECT 0.310 0.420 0.470 1.280 ;
      RECT 1.470 1.230 1.630 1.490 ;
      RECT 0.310 1.280 1.470 1.440 ;
      RECT 0.820 1.440 0.980 4.520 ;
      RECT 0.310 3.920 0.470 4.800 ;
      RECT 1.330 3.920 1.490 4.800 ;
  END
END vo_iso_1

END LIBRARY
