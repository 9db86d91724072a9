VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO lsup
  CLASS BLOCK ;
  FOREIGN lsup ;
  ORIGIN 3.000 5.700 ;
  SIZE 64.380 BY 26.320 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 15.839999 ;
    PORT
      LAYER Metal3 ;
        RECT 0.130 -5.700 0.430 4.620 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 20.100000 ;
    PORT
      LAYER Metal3 ;
        RECT 60.430 -5.700 60.730 3.620 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT -3.000 -4.450 61.380 -3.850 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT -3.000 9.240 3.310 9.840 ;
    END
  END VDD
  PIN VDDA
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT -3.000 20.020 5.580 20.620 ;
    END
  END VDDA
  OBS
      LAYER GatPoly ;
        RECT 0.310 -3.240 59.160 17.240 ;
      LAYER Metal1 ;
        RECT 0.320 -3.200 59.090 17.170 ;
      LAYER Metal2 ;
        RECT 5.790 19.810 61.380 20.620 ;
        RECT 0.130 10.050 61.380 19.810 ;
        RECT 3.520 9.030 61.380 10.050 ;
        RECT 0.130 -3.640 61.380 9.030 ;
      LAYER Metal3 ;
        RECT 0.130 4.830 60.730 20.620 ;
        RECT 0.640 3.830 60.730 4.830 ;
        RECT 0.640 1.070 60.220 3.830 ;
  END
END lsup
END LIBRARY

