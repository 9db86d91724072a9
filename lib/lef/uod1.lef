VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO uod1
  CLASS BLOCK ;
  FOREIGN uod1 ;
  ORIGIN 1.740 8.930 ;
  SIZE 182.570 BY 38.610 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT -1.150 8.650 45.350 8.950 ;
    END
  END VDD
  PIN VT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -1.150 9.450 42.950 9.750 ;
    END
  END VT
  PIN IP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 132.399994 ;
    ANTENNADIFFAREA 3.400000 ;
    PORT
      LAYER Metal3 ;
        RECT -0.750 -8.930 -0.450 10.300 ;
    END
  END IP
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 103.000 -8.780 104.000 -7.780 ;
    END
  END VSS
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 325.199982 ;
    PORT
      LAYER Metal2 ;
        RECT 110.140 24.870 179.860 26.020 ;
    END
  END OUT
  OBS
      LAYER GatPoly ;
        RECT -1.350 -8.430 180.520 29.630 ;
      LAYER Metal1 ;
        RECT -1.340 -8.430 180.450 29.630 ;
      LAYER Metal2 ;
        RECT -1.740 26.230 180.010 29.680 ;
        RECT -1.740 24.660 109.930 26.230 ;
        RECT -1.740 9.960 180.010 24.660 ;
        RECT -1.740 9.240 -1.360 9.960 ;
        RECT 43.160 9.240 180.010 9.960 ;
        RECT -1.740 9.160 180.010 9.240 ;
        RECT -1.740 8.440 -1.360 9.160 ;
        RECT 45.560 8.440 180.010 9.160 ;
        RECT -1.740 -7.570 180.010 8.440 ;
        RECT -1.740 -8.780 102.790 -7.570 ;
        RECT 104.210 -8.780 180.010 -7.570 ;
      LAYER Metal3 ;
        RECT -1.740 10.510 128.200 29.630 ;
        RECT -1.740 -8.430 -0.960 10.510 ;
        RECT -0.240 -8.430 128.200 10.510 ;
      LAYER Metal4 ;
        RECT 104.350 -3.090 128.150 24.470 ;
  END
END uod1
END LIBRARY

