VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;


MACRO vo_tap
  CLASS CORE ;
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

END LIBRARY
