VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO uib
  CLASS BLOCK ;
  FOREIGN uib ;
  ORIGIN 12.150 7.150 ;
  SIZE 103.100 BY 51.300 ;
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 4.240000 ;
    PORT
      LAYER Metal3 ;
        RECT 43.150 -7.150 43.450 9.400 ;
    END
  END OUTN
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 4.240000 ;
    PORT
      LAYER Metal3 ;
        RECT 49.150 -7.150 49.450 9.400 ;
    END
  END OUTP
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT -12.150 -6.150 -7.980 -5.850 ;
    END
  END VSS
  PIN VT
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 14.400000 ;
    ANTENNADIFFAREA 25.840000 ;
    PORT
      LAYER Metal2 ;
        RECT -12.150 42.850 0.680 43.150 ;
    END
  END VT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT -12.150 43.850 -10.100 44.150 ;
    END
  END VDD
  PIN V1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 54.399998 ;
    PORT
      LAYER Metal2 ;
        RECT -12.150 39.850 -2.440 40.150 ;
    END
  END V1
  PIN V2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 54.399998 ;
    PORT
      LAYER Metal2 ;
        RECT -12.150 40.850 8.560 41.150 ;
    END
  END V2
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 21.393499 ;
    PORT
      LAYER Metal3 ;
        RECT -5.150 -7.150 -4.850 12.760 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 21.393499 ;
    PORT
      LAYER Metal3 ;
        RECT 16.850 -7.150 17.150 12.760 ;
    END
  END INN
  OBS
      LAYER GatPoly ;
        RECT -10.250 -2.740 88.120 34.740 ;
      LAYER Metal1 ;
        RECT -10.230 -2.700 88.050 34.670 ;
      LAYER Metal2 ;
        RECT -9.890 43.640 90.950 44.150 ;
        RECT -10.200 43.360 90.950 43.640 ;
        RECT 0.890 42.640 90.950 43.360 ;
        RECT -10.200 41.360 90.950 42.640 ;
        RECT 8.770 40.640 90.950 41.360 ;
        RECT -10.200 40.360 90.950 40.640 ;
        RECT -2.230 39.640 90.950 40.360 ;
        RECT -10.200 -5.640 90.950 39.640 ;
        RECT -7.770 -6.150 90.950 -5.640 ;
      LAYER Metal3 ;
        RECT -10.150 12.970 90.950 44.150 ;
        RECT -10.150 -6.150 -5.360 12.970 ;
        RECT -4.640 -6.150 16.640 12.970 ;
        RECT 17.360 9.610 90.950 12.970 ;
        RECT 17.360 -6.150 42.940 9.610 ;
        RECT 43.660 -6.150 48.940 9.610 ;
        RECT 49.660 -6.150 90.950 9.610 ;
  END
END uib
END LIBRARY

