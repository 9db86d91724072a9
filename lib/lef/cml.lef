VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO cml
  CLASS BLOCK ;
  FOREIGN cml ;
  ORIGIN 82.150 8.750 ;
  SIZE 145.370 BY 50.710 ;
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 5.550000 ;
    PORT
      LAYER Metal2 ;
        RECT -39.200 29.300 -20.800 30.300 ;
    END
  END OUTN
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 5.550000 ;
    PORT
      LAYER Metal2 ;
        RECT 20.800 29.300 39.200 30.300 ;
    END
  END OUTP
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT -82.000 -3.700 -77.675 -2.700 ;
    END
  END VSS
  PIN VT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -82.150 25.610 -76.100 25.910 ;
    END
  END VT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT -82.150 27.410 -73.100 27.710 ;
    END
  END VDD
  PIN IP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 216.000000 ;
    PORT
      LAYER Metal3 ;
        RECT -45.920 -8.750 -45.620 20.120 ;
    END
  END IP
  PIN IPB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 216.000000 ;
    PORT
      LAYER Metal3 ;
        RECT 14.080 -8.750 14.380 20.120 ;
    END
  END IPB
  OBS
      LAYER GatPoly ;
        RECT -77.735 -4.740 62.910 41.910 ;
      LAYER Metal1 ;
        RECT -77.725 -4.700 62.840 41.910 ;
      LAYER Metal2 ;
        RECT -77.725 30.510 62.400 41.960 ;
        RECT -77.725 29.090 -39.410 30.510 ;
        RECT -20.590 29.090 20.590 30.510 ;
        RECT 39.410 29.090 62.400 30.510 ;
        RECT -77.725 27.920 62.400 29.090 ;
        RECT -72.890 27.200 62.400 27.920 ;
        RECT -77.725 26.120 62.400 27.200 ;
        RECT -75.890 25.400 62.400 26.120 ;
        RECT -77.725 -2.490 62.400 25.400 ;
        RECT -77.465 -3.910 62.400 -2.490 ;
        RECT -77.725 -4.990 62.400 -3.910 ;
      LAYER Metal3 ;
        RECT -77.725 20.330 55.900 41.910 ;
        RECT -77.725 -3.350 -46.130 20.330 ;
        RECT -45.410 -3.350 13.870 20.330 ;
        RECT 14.590 -3.350 55.900 20.330 ;
      LAYER Metal4 ;
        RECT -76.150 21.650 16.650 24.010 ;
  END
END cml
END LIBRARY

