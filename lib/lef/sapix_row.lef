# SAPIX row library for IHP SG13G2: 5.04 um (12 x 0.42 um tracks), 0.48 um site
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE sapix_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 5.040 ;
END sapix_site

MACRO sapix_buf_1
  CLASS CORE ;
  FOREIGN sapix_buf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sapix_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 3.210 1.740 3.370 ;
        RECT 0.110 1.780 0.370 3.210 ;
        RECT 0.110 1.620 1.230 1.780 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 2.990 3.580 3.250 4.000 ;
        RECT 4.010 3.580 4.270 4.000 ;
        RECT 2.990 0.810 3.250 1.410 ;
        RECT 4.910 0.620 5.170 4.420 ;
      LAYER Metal2 ;
        RECT 2.990 3.920 3.250 3.970 ;
        RECT 4.010 3.920 4.270 3.970 ;
        RECT 2.990 3.660 4.270 3.920 ;
        RECT 2.990 2.630 3.250 3.660 ;
        RECT 4.010 3.610 4.270 3.660 ;
        RECT 4.910 2.630 5.170 2.680 ;
        RECT 2.990 2.370 5.170 2.630 ;
        RECT 2.990 0.930 3.250 2.370 ;
        RECT 4.910 2.320 5.170 2.370 ;
    END
  END X
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.100 0.240 1.360 1.410 ;
        RECT 3.500 0.240 3.760 1.410 ;
        RECT 0.000 -0.240 5.280 0.240 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 5.280 5.280 ;
        RECT 1.100 3.580 1.360 4.800 ;
        RECT 3.500 3.580 3.760 4.800 ;
    END
  END VDD
  OBS
      LAYER Metal1 ;
        RECT 0.590 3.580 0.850 4.000 ;
        RECT 1.610 3.580 1.870 4.000 ;
        RECT 2.510 3.370 2.770 4.420 ;
        RECT 2.510 3.210 4.140 3.370 ;
        RECT 2.510 1.780 2.770 3.210 ;
        RECT 2.510 1.620 3.630 1.780 ;
        RECT 0.590 0.810 0.850 1.410 ;
        RECT 2.510 0.620 2.770 1.620 ;
      LAYER Metal2 ;
        RECT 0.590 3.920 0.850 3.970 ;
        RECT 1.610 3.920 1.870 3.970 ;
        RECT 0.590 3.660 1.870 3.920 ;
        RECT 0.590 2.630 0.850 3.660 ;
        RECT 1.610 3.610 1.870 3.660 ;
        RECT 2.510 2.630 2.770 2.680 ;
        RECT 0.590 2.370 2.770 2.630 ;
        RECT 0.590 0.930 0.850 2.370 ;
        RECT 2.510 2.320 2.770 2.370 ;
  END
END sapix_buf_1

MACRO sapix_buf_2
  CLASS CORE ;
  FOREIGN sapix_buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sapix_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 3.210 1.740 3.370 ;
        RECT 0.110 1.780 0.370 3.210 ;
        RECT 0.110 1.620 1.230 1.780 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.096800 ;
    PORT
      LAYER Metal1 ;
        RECT 2.990 3.580 3.250 4.000 ;
        RECT 4.010 3.580 4.270 4.000 ;
        RECT 5.030 3.580 5.290 4.000 ;
        RECT 2.990 0.810 3.250 1.410 ;
        RECT 4.010 0.810 4.270 1.410 ;
        RECT 5.870 0.620 6.130 4.420 ;
      LAYER Metal2 ;
        RECT 2.990 3.920 3.250 3.970 ;
        RECT 4.010 3.920 4.270 3.970 ;
        RECT 5.030 3.920 5.290 3.970 ;
        RECT 2.990 3.660 5.290 3.920 ;
        RECT 2.990 2.630 3.250 3.660 ;
        RECT 4.010 3.610 4.270 3.660 ;
        RECT 5.030 3.610 5.290 3.660 ;
        RECT 5.870 2.630 6.130 2.680 ;
        RECT 2.990 2.370 6.130 2.630 ;
        RECT 2.990 1.240 3.250 2.370 ;
        RECT 5.870 2.320 6.130 2.370 ;
        RECT 4.010 1.240 4.270 1.290 ;
        RECT 2.990 0.980 4.270 1.240 ;
        RECT 2.990 0.930 3.250 0.980 ;
        RECT 4.010 0.930 4.270 0.980 ;
    END
  END X
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.100 0.240 1.360 1.410 ;
        RECT 3.500 0.240 3.760 1.410 ;
        RECT 0.000 -0.240 6.240 0.240 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 6.240 5.280 ;
        RECT 1.100 3.580 1.360 4.800 ;
        RECT 3.500 3.580 3.760 4.800 ;
        RECT 4.520 3.580 4.780 4.800 ;
    END
  END VDD
  OBS
      LAYER Metal1 ;
        RECT 0.590 3.580 0.850 4.000 ;
        RECT 1.610 3.580 1.870 4.000 ;
        RECT 2.510 3.370 2.770 4.420 ;
        RECT 2.510 3.210 5.160 3.370 ;
        RECT 2.510 1.780 2.770 3.210 ;
        RECT 2.510 1.620 4.140 1.780 ;
        RECT 0.590 0.810 0.850 1.410 ;
        RECT 2.510 0.620 2.770 1.620 ;
      LAYER Metal2 ;
        RECT 0.590 3.920 0.850 3.970 ;
        RECT 1.610 3.920 1.870 3.970 ;
        RECT 0.590 3.660 1.870 3.920 ;
        RECT 0.590 2.630 0.850 3.660 ;
        RECT 1.610 3.610 1.870 3.660 ;
        RECT 2.510 2.630 2.770 2.680 ;
        RECT 0.590 2.370 2.770 2.630 ;
        RECT 0.590 0.930 0.850 2.370 ;
        RECT 2.510 2.320 2.770 2.370 ;
  END
END sapix_buf_2

MACRO sapix_buf_4
  CLASS CORE ;
  FOREIGN sapix_buf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.120 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sapix_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.483600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 3.210 2.760 3.370 ;
        RECT 0.110 1.780 0.370 3.210 ;
        RECT 0.110 1.620 1.740 1.780 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.803600 ;
    PORT
      LAYER Metal1 ;
        RECT 3.950 3.580 4.210 4.000 ;
        RECT 4.970 3.580 5.230 4.000 ;
        RECT 5.990 3.580 6.250 4.000 ;
        RECT 7.010 3.580 7.270 4.000 ;
        RECT 8.030 3.580 8.290 4.000 ;
        RECT 3.950 0.810 4.210 1.410 ;
        RECT 4.970 0.810 5.230 1.410 ;
        RECT 5.990 0.810 6.250 1.410 ;
        RECT 8.750 0.620 9.010 4.420 ;
      LAYER Metal2 ;
        RECT 3.950 3.920 4.210 3.970 ;
        RECT 4.970 3.920 5.230 3.970 ;
        RECT 5.990 3.920 6.250 3.970 ;
        RECT 7.010 3.920 7.270 3.970 ;
        RECT 8.030 3.920 8.290 3.970 ;
        RECT 3.950 3.660 8.290 3.920 ;
        RECT 3.950 2.630 4.210 3.660 ;
        RECT 4.970 3.610 5.230 3.660 ;
        RECT 5.990 3.610 6.250 3.660 ;
        RECT 7.010 3.610 7.270 3.660 ;
        RECT 8.030 3.610 8.290 3.660 ;
        RECT 8.750 2.630 9.010 2.680 ;
        RECT 3.950 2.370 9.010 2.630 ;
        RECT 3.950 1.240 4.210 2.370 ;
        RECT 8.750 2.320 9.010 2.370 ;
        RECT 4.970 1.240 5.230 1.290 ;
        RECT 5.990 1.240 6.250 1.290 ;
        RECT 3.950 0.980 6.250 1.240 ;
        RECT 3.950 0.930 4.210 0.980 ;
        RECT 4.970 0.930 5.230 0.980 ;
        RECT 5.990 0.930 6.250 0.980 ;
    END
  END X
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.100 0.240 1.360 1.410 ;
        RECT 4.460 0.240 4.720 1.410 ;
        RECT 5.480 0.240 5.740 1.410 ;
        RECT 0.000 -0.240 9.120 0.240 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 9.120 5.280 ;
        RECT 1.100 3.580 1.360 4.800 ;
        RECT 2.120 3.580 2.380 4.800 ;
        RECT 4.460 3.580 4.720 4.800 ;
        RECT 5.480 3.580 5.740 4.800 ;
        RECT 6.500 3.580 6.760 4.800 ;
        RECT 7.520 3.580 7.780 4.800 ;
    END
  END VDD
  OBS
      LAYER Metal1 ;
        RECT 0.590 3.580 0.850 4.000 ;
        RECT 1.610 3.580 1.870 4.000 ;
        RECT 2.630 3.580 2.890 4.000 ;
        RECT 3.470 3.370 3.730 4.420 ;
        RECT 3.470 3.210 8.160 3.370 ;
        RECT 3.470 1.780 3.730 3.210 ;
        RECT 3.470 1.620 6.120 1.780 ;
        RECT 0.590 0.810 0.850 1.410 ;
        RECT 1.610 0.810 1.870 1.410 ;
        RECT 3.470 0.620 3.730 1.620 ;
      LAYER Metal2 ;
        RECT 0.590 3.920 0.850 3.970 ;
        RECT 1.610 3.920 1.870 3.970 ;
        RECT 2.630 3.920 2.890 3.970 ;
        RECT 0.590 3.660 2.890 3.920 ;
        RECT 0.590 2.630 0.850 3.660 ;
        RECT 1.610 3.610 1.870 3.660 ;
        RECT 2.630 3.610 2.890 3.660 ;
        RECT 3.470 2.630 3.730 2.680 ;
        RECT 0.590 2.370 3.730 2.630 ;
        RECT 0.590 1.240 0.850 2.370 ;
        RECT 3.470 2.320 3.730 2.370 ;
        RECT 1.610 1.240 1.870 1.290 ;
        RECT 0.590 0.980 1.870 1.240 ;
        RECT 0.590 0.930 0.850 0.980 ;
        RECT 1.610 0.930 1.870 0.980 ;
  END
END sapix_buf_4

MACRO sapix_fill_1
  CLASS CORE SPACER ;
  FOREIGN sapix_fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sapix_site ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 0.480 5.280 ;
    END
  END VDD
END sapix_fill_1

MACRO sapix_fill_2
  CLASS CORE SPACER ;
  FOREIGN sapix_fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sapix_site ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 0.960 5.280 ;
    END
  END VDD
END sapix_fill_2

MACRO sapix_fill_4
  CLASS CORE SPACER ;
  FOREIGN sapix_fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sapix_site ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 1.920 5.280 ;
    END
  END VDD
END sapix_fill_4

MACRO sapix_inv_1
  CLASS CORE ;
  FOREIGN sapix_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sapix_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 3.210 1.740 3.370 ;
        RECT 0.110 1.780 0.370 3.210 ;
        RECT 0.110 1.620 1.230 1.780 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 3.580 0.850 4.000 ;
        RECT 1.610 3.580 1.870 4.000 ;
        RECT 0.590 0.810 0.850 1.410 ;
        RECT 2.510 0.620 2.770 4.420 ;
      LAYER Metal2 ;
        RECT 0.590 3.920 0.850 3.970 ;
        RECT 1.610 3.920 1.870 3.970 ;
        RECT 0.590 3.660 1.870 3.920 ;
        RECT 0.590 2.630 0.850 3.660 ;
        RECT 1.610 3.610 1.870 3.660 ;
        RECT 2.510 2.630 2.770 2.680 ;
        RECT 0.590 2.370 2.770 2.630 ;
        RECT 0.590 0.930 0.850 2.370 ;
        RECT 2.510 2.320 2.770 2.370 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.100 0.240 1.360 1.410 ;
        RECT 0.000 -0.240 2.880 0.240 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 2.880 5.280 ;
        RECT 1.100 3.580 1.360 4.800 ;
    END
  END VDD
END sapix_inv_1

MACRO sapix_inv_2
  CLASS CORE ;
  FOREIGN sapix_inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sapix_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.483600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 3.210 2.760 3.370 ;
        RECT 0.110 1.780 0.370 3.210 ;
        RECT 0.110 1.620 1.740 1.780 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.096800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 3.580 0.850 4.000 ;
        RECT 1.610 3.580 1.870 4.000 ;
        RECT 2.630 3.580 2.890 4.000 ;
        RECT 0.590 0.810 0.850 1.410 ;
        RECT 1.610 0.810 1.870 1.410 ;
        RECT 3.470 0.620 3.730 4.420 ;
      LAYER Metal2 ;
        RECT 0.590 3.920 0.850 3.970 ;
        RECT 1.610 3.920 1.870 3.970 ;
        RECT 2.630 3.920 2.890 3.970 ;
        RECT 0.590 3.660 2.890 3.920 ;
        RECT 0.590 2.630 0.850 3.660 ;
        RECT 1.610 3.610 1.870 3.660 ;
        RECT 2.630 3.610 2.890 3.660 ;
        RECT 3.470 2.630 3.730 2.680 ;
        RECT 0.590 2.370 3.730 2.630 ;
        RECT 0.590 1.240 0.850 2.370 ;
        RECT 3.470 2.320 3.730 2.370 ;
        RECT 1.610 1.240 1.870 1.290 ;
        RECT 0.590 0.980 1.870 1.240 ;
        RECT 0.590 0.930 0.850 0.980 ;
        RECT 1.610 0.930 1.870 0.980 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.100 0.240 1.360 1.410 ;
        RECT 0.000 -0.240 3.840 0.240 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 3.840 5.280 ;
        RECT 1.100 3.580 1.360 4.800 ;
        RECT 2.120 3.580 2.380 4.800 ;
    END
  END VDD
END sapix_inv_2

MACRO sapix_inv_4
  CLASS CORE ;
  FOREIGN sapix_inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sapix_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.967200 ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 3.210 4.800 3.370 ;
        RECT 0.110 1.780 0.370 3.210 ;
        RECT 0.110 1.620 2.760 1.780 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.803600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 3.580 0.850 4.000 ;
        RECT 1.610 3.580 1.870 4.000 ;
        RECT 2.630 3.580 2.890 4.000 ;
        RECT 3.650 3.580 3.910 4.000 ;
        RECT 4.670 3.580 4.930 4.000 ;
        RECT 0.590 0.810 0.850 1.410 ;
        RECT 1.610 0.810 1.870 1.410 ;
        RECT 2.630 0.810 2.890 1.410 ;
        RECT 5.390 0.620 5.650 4.420 ;
      LAYER Metal2 ;
        RECT 0.590 3.920 0.850 3.970 ;
        RECT 1.610 3.920 1.870 3.970 ;
        RECT 2.630 3.920 2.890 3.970 ;
        RECT 3.650 3.920 3.910 3.970 ;
        RECT 4.670 3.920 4.930 3.970 ;
        RECT 0.590 3.660 4.930 3.920 ;
        RECT 0.590 2.630 0.850 3.660 ;
        RECT 1.610 3.610 1.870 3.660 ;
        RECT 2.630 3.610 2.890 3.660 ;
        RECT 3.650 3.610 3.910 3.660 ;
        RECT 4.670 3.610 4.930 3.660 ;
        RECT 5.390 2.630 5.650 2.680 ;
        RECT 0.590 2.370 5.650 2.630 ;
        RECT 0.590 1.240 0.850 2.370 ;
        RECT 5.390 2.320 5.650 2.370 ;
        RECT 1.610 1.240 1.870 1.290 ;
        RECT 2.630 1.240 2.890 1.290 ;
        RECT 0.590 0.980 2.890 1.240 ;
        RECT 0.590 0.930 0.850 0.980 ;
        RECT 1.610 0.930 1.870 0.980 ;
        RECT 2.630 0.930 2.890 0.980 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.100 0.240 1.360 1.410 ;
        RECT 2.120 0.240 2.380 1.410 ;
        RECT 0.000 -0.240 5.760 0.240 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 5.760 5.280 ;
        RECT 1.100 3.580 1.360 4.800 ;
        RECT 2.120 3.580 2.380 4.800 ;
        RECT 3.140 3.580 3.400 4.800 ;
        RECT 4.160 3.580 4.420 4.800 ;
    END
  END VDD
END sapix_inv_4

MACRO sapix_tap
  CLASS CORE WELLTAP ;
  FOREIGN sapix_tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sapix_site ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 0.960 5.280 ;
    END
  END VDD
END sapix_tap

MACRO sapix_tiehi
  CLASS CORE TIEHIGH ;
  FOREIGN sapix_tiehi ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sapix_site ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.190400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 3.580 0.850 4.000 ;
        RECT 1.550 0.620 1.810 4.420 ;
      LAYER Metal2 ;
        RECT 0.590 3.920 0.850 3.970 ;
        RECT 1.550 3.920 1.810 3.970 ;
        RECT 0.590 3.660 1.810 3.920 ;
        RECT 0.590 3.610 0.850 3.660 ;
        RECT 1.550 3.610 1.810 3.660 ;
    END
  END L_HI
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.100 0.240 1.360 1.410 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 2.400 5.280 ;
        RECT 1.100 3.580 1.360 4.800 ;
    END
  END VDD
  OBS
      LAYER Metal1 ;
        RECT 0.110 3.210 1.230 3.370 ;
        RECT 0.110 1.780 0.370 3.210 ;
        RECT 0.110 1.620 1.230 1.780 ;
        RECT 0.110 0.930 0.370 1.620 ;
        RECT 0.590 0.810 0.850 1.410 ;
      LAYER Metal2 ;
        RECT 0.110 1.240 0.370 1.290 ;
        RECT 0.590 1.240 0.850 1.290 ;
        RECT 0.110 0.980 0.850 1.240 ;
        RECT 0.110 0.930 0.370 0.980 ;
        RECT 0.590 0.930 0.850 0.980 ;
  END
END sapix_tiehi

MACRO sapix_tielo
  CLASS CORE TIELOW ;
  FOREIGN sapix_tielo ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sapix_site ;
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.251600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 0.810 0.850 1.410 ;
        RECT 1.550 0.620 1.810 4.420 ;
      LAYER Metal2 ;
        RECT 0.590 1.240 0.850 1.290 ;
        RECT 1.550 1.240 1.810 1.290 ;
        RECT 0.590 0.980 1.810 1.240 ;
        RECT 0.590 0.930 0.850 0.980 ;
        RECT 1.550 0.930 1.810 0.980 ;
    END
  END L_LO
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.100 0.240 1.360 1.410 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 2.400 5.280 ;
        RECT 1.100 3.580 1.360 4.800 ;
    END
  END VDD
  OBS
      LAYER Metal1 ;
        RECT 0.110 3.370 0.370 3.970 ;
        RECT 0.590 3.580 0.850 4.000 ;
        RECT 0.110 3.210 1.230 3.370 ;
        RECT 0.110 1.780 0.370 3.210 ;
        RECT 0.110 1.620 1.230 1.780 ;
      LAYER Metal2 ;
        RECT 0.110 3.920 0.370 3.970 ;
        RECT 0.590 3.920 0.850 3.970 ;
        RECT 0.110 3.660 0.850 3.920 ;
        RECT 0.110 3.610 0.370 3.660 ;
        RECT 0.590 3.610 0.850 3.660 ;
  END
END sapix_tielo

END LIBRARY
