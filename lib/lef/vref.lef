VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO vref
  CLASS BLOCK ;
  FOREIGN vref ;
  ORIGIN 2.150 14.150 ;
  SIZE 23.930 BY 34.580 ;
  PIN VT
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.575000 ;
    PORT
      LAYER Metal2 ;
        RECT -2.150 -1.650 0.150 -1.350 ;
    END
  END VT
  PIN VREF
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal2 ;
        RECT -2.150 -2.450 1.400 -2.150 ;
    END
  END VREF
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT -2.150 -14.150 13.900 -13.850 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.000 -12.130 21.650 20.430 ;
      LAYER Metal1 ;
        RECT 0.020 -12.130 21.650 20.430 ;
      LAYER Metal2 ;
        RECT 0.150 -1.140 19.425 16.770 ;
        RECT 0.360 -1.860 19.425 -1.140 ;
        RECT 0.150 -1.940 19.425 -1.860 ;
        RECT 1.610 -2.660 19.425 -1.940 ;
        RECT 0.150 -13.640 19.425 -2.660 ;
        RECT 14.110 -14.150 19.425 -13.640 ;
      LAYER Metal3 ;
        RECT 10.350 -14.150 18.650 16.150 ;
  END
END vref
END LIBRARY

