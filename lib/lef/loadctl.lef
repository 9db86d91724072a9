VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO loadctl
  CLASS BLOCK ;
  FOREIGN loadctl ;
  ORIGIN 4.750 6.450 ;
  SIZE 17.250 BY 24.560 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT -4.750 -4.150 -1.430 -3.850 ;
    END
  END VSS
  PIN VT
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.900000 ;
    ANTENNADIFFAREA 3.971000 ;
    PORT
      LAYER Metal2 ;
        RECT -4.750 -5.650 -0.100 -5.350 ;
    END
  END VT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT -4.750 -6.450 -3.500 -6.150 ;
    END
  END VDD
  PIN V1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.400000 ;
    ANTENNADIFFAREA 1.870000 ;
    PORT
      LAYER Metal3 ;
        RECT -2.750 14.300 -2.450 15.750 ;
    END
  END V1
  PIN V2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.400000 ;
    ANTENNADIFFAREA 1.870000 ;
    PORT
      LAYER Metal3 ;
        RECT 8.450 2.700 8.750 14.100 ;
    END
  END V2
  OBS
      LAYER GatPoly ;
        RECT -1.490 -2.750 12.500 18.110 ;
      LAYER Metal1 ;
        RECT -1.480 -4.150 12.480 18.110 ;
      LAYER Metal2 ;
        RECT -3.550 -3.640 12.400 14.350 ;
        RECT -1.220 -4.360 12.400 -3.640 ;
        RECT -3.550 -5.140 12.400 -4.360 ;
        RECT 0.110 -5.860 12.400 -5.140 ;
        RECT -3.550 -5.940 12.400 -5.860 ;
        RECT -3.290 -6.450 12.400 -5.940 ;
      LAYER Metal3 ;
        RECT -3.550 14.090 -2.960 15.750 ;
        RECT -2.240 14.310 9.550 15.750 ;
        RECT -2.240 14.090 8.240 14.310 ;
        RECT -3.550 2.490 8.240 14.090 ;
        RECT 8.960 2.490 9.550 14.310 ;
        RECT -3.550 -6.450 9.550 2.490 ;
  END
END loadctl
END LIBRARY

