# SAPIX row library for IHP SG13G2: 5.04 um (12 x 0.42 um tracks), 0.48 um site
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE sapix_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 5.040 ;
END sapix_site

MACRO sapix_and2_1
  CLASS CORE ;
  FOREIGN sapix_and2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sapix_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213200 ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 3.210 1.330 3.370 ;
        RECT 1.070 1.780 1.330 3.210 ;
        RECT 1.055 1.620 1.330 1.780 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213200 ;
    PORT
      LAYER Metal1 ;
        RECT 1.550 3.210 1.825 3.370 ;
        RECT 1.550 1.780 1.810 3.210 ;
        RECT 1.550 1.620 1.825 1.780 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.557600 ;
    PORT
      LAYER Metal1 ;
        RECT 3.470 4.340 3.730 4.420 ;
        RECT 3.260 3.580 3.730 4.340 ;
        RECT 3.470 1.410 3.730 3.580 ;
        RECT 3.260 0.810 3.730 1.410 ;
        RECT 3.470 0.620 3.730 0.810 ;
    END
  END X
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.800 0.240 1.060 1.410 ;
        RECT 2.750 0.240 3.010 1.410 ;
        RECT 0.000 -0.240 4.320 0.240 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 4.320 5.280 ;
        RECT 1.310 3.580 1.570 4.800 ;
        RECT 2.750 3.580 3.010 4.800 ;
    END
  END VDD
  OBS
      LAYER Via1 ;
        RECT 0.835 3.865 1.025 4.055 ;
        RECT 1.855 3.865 2.045 4.055 ;
      LAYER Metal1 ;
        RECT 2.030 4.340 2.290 4.420 ;
        RECT 0.800 3.580 1.060 4.340 ;
        RECT 1.820 3.580 2.290 4.340 ;
        RECT 2.030 3.370 2.290 3.580 ;
        RECT 2.030 3.210 3.265 3.370 ;
        RECT 2.030 1.780 2.290 3.210 ;
        RECT 2.030 1.620 3.265 1.780 ;
        RECT 2.030 1.410 2.290 1.620 ;
        RECT 1.310 0.810 1.570 1.410 ;
        RECT 1.820 0.810 2.290 1.410 ;
        RECT 2.030 0.620 2.290 0.810 ;
      LAYER Metal2 ;
        RECT 0.800 4.090 1.060 4.140 ;
        RECT 1.820 4.090 2.080 4.140 ;
        RECT 0.800 3.830 2.080 4.090 ;
        RECT 0.800 3.780 1.060 3.830 ;
        RECT 1.820 3.780 2.080 3.830 ;
  END
END sapix_and2_1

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
      LAYER Via1 ;
        RECT 0.625 1.015 0.815 1.205 ;
        RECT 0.625 3.695 0.815 3.885 ;
        RECT 1.645 3.695 1.835 3.885 ;
        RECT 2.545 2.405 2.735 2.595 ;
        RECT 3.025 1.015 3.215 1.205 ;
        RECT 3.025 3.695 3.215 3.885 ;
        RECT 4.045 3.695 4.235 3.885 ;
        RECT 4.945 2.405 5.135 2.595 ;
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
      LAYER Via1 ;
        RECT 0.625 1.015 0.815 1.205 ;
        RECT 0.625 3.695 0.815 3.885 ;
        RECT 1.645 3.695 1.835 3.885 ;
        RECT 2.545 2.405 2.735 2.595 ;
        RECT 3.025 1.015 3.215 1.205 ;
        RECT 3.025 3.695 3.215 3.885 ;
        RECT 4.045 1.015 4.235 1.205 ;
        RECT 4.045 3.695 4.235 3.885 ;
        RECT 5.065 3.695 5.255 3.885 ;
        RECT 5.905 2.405 6.095 2.595 ;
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
      LAYER Via1 ;
        RECT 0.625 1.015 0.815 1.205 ;
        RECT 0.625 3.695 0.815 3.885 ;
        RECT 1.645 1.015 1.835 1.205 ;
        RECT 1.645 3.695 1.835 3.885 ;
        RECT 2.665 3.695 2.855 3.885 ;
        RECT 3.505 2.405 3.695 2.595 ;
        RECT 3.985 1.015 4.175 1.205 ;
        RECT 3.985 3.695 4.175 3.885 ;
        RECT 5.005 1.015 5.195 1.205 ;
        RECT 5.005 3.695 5.195 3.885 ;
        RECT 6.025 1.015 6.215 1.205 ;
        RECT 6.025 3.695 6.215 3.885 ;
        RECT 7.045 3.695 7.235 3.885 ;
        RECT 8.065 3.695 8.255 3.885 ;
        RECT 8.785 2.405 8.975 2.595 ;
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

MACRO sapix_ha_1
  CLASS CORE ;
  FOREIGN sapix_ha_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.080 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sapix_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.426400 ;
    PORT
      LAYER Metal1 ;
        RECT 3.470 3.210 3.745 3.370 ;
        RECT 4.895 3.210 5.170 3.370 ;
        RECT 3.470 2.630 3.730 3.210 ;
        RECT 4.910 2.630 5.170 3.210 ;
        RECT 3.470 2.370 5.170 2.630 ;
        RECT 3.470 1.780 3.730 2.370 ;
        RECT 4.910 1.780 5.170 2.370 ;
        RECT 3.470 1.620 3.745 1.780 ;
        RECT 4.895 1.620 5.170 1.780 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.426400 ;
    PORT
      LAYER Metal1 ;
        RECT 5.390 3.210 5.665 3.370 ;
        RECT 8.255 3.210 8.530 3.370 ;
        RECT 5.390 1.780 5.650 3.210 ;
        RECT 8.270 1.780 8.530 3.210 ;
        RECT 5.390 1.620 5.665 1.780 ;
        RECT 8.255 1.620 8.530 1.780 ;
      LAYER Metal2 ;
        RECT 5.340 2.600 5.700 2.630 ;
        RECT 8.220 2.600 8.580 2.630 ;
        RECT 5.340 2.400 8.580 2.600 ;
        RECT 5.340 2.370 5.700 2.400 ;
        RECT 8.220 2.370 8.580 2.400 ;
    END
  END B
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.863600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 4.340 0.850 4.420 ;
        RECT 0.590 3.580 1.060 4.340 ;
        RECT 1.820 3.580 2.080 4.340 ;
        RECT 0.590 1.410 0.850 3.580 ;
        RECT 0.590 0.810 1.060 1.410 ;
        RECT 0.590 0.620 0.850 0.810 ;
      LAYER Metal2 ;
        RECT 0.800 4.090 1.060 4.140 ;
        RECT 1.820 4.090 2.080 4.140 ;
        RECT 0.800 3.830 2.080 4.090 ;
        RECT 0.800 3.780 1.060 3.830 ;
        RECT 1.820 3.780 2.080 3.830 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.557600 ;
    PORT
      LAYER Metal1 ;
        RECT 7.310 4.340 7.570 4.420 ;
        RECT 7.100 3.580 7.570 4.340 ;
        RECT 7.310 1.410 7.570 3.580 ;
        RECT 7.100 0.810 7.570 1.410 ;
        RECT 7.310 0.620 7.570 0.810 ;
    END
  END COUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.820 0.240 2.080 1.410 ;
        RECT 3.740 0.240 4.000 1.410 ;
        RECT 4.640 0.240 4.900 1.410 ;
        RECT 6.590 0.240 6.850 1.410 ;
        RECT 8.000 0.240 8.260 1.410 ;
        RECT 0.000 -0.240 10.080 0.240 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 10.080 5.280 ;
        RECT 1.310 3.580 1.570 4.800 ;
        RECT 3.230 3.580 3.490 4.800 ;
        RECT 5.150 3.580 5.410 4.800 ;
        RECT 6.590 3.580 6.850 4.800 ;
        RECT 8.510 3.580 8.770 4.800 ;
    END
  END VDD
  OBS
      LAYER Via1 ;
        RECT 0.835 3.865 1.025 4.055 ;
        RECT 1.105 1.905 1.295 2.095 ;
        RECT 1.855 3.865 2.045 4.055 ;
        RECT 2.755 3.865 2.945 4.055 ;
        RECT 3.025 2.905 3.215 3.095 ;
        RECT 3.775 3.865 3.965 4.055 ;
        RECT 4.675 3.865 4.865 4.055 ;
        RECT 5.425 2.405 5.615 2.595 ;
        RECT 5.695 3.865 5.885 4.055 ;
        RECT 5.905 2.905 6.095 3.095 ;
        RECT 8.035 3.865 8.225 4.055 ;
        RECT 8.305 2.405 8.495 2.595 ;
        RECT 8.785 2.905 8.975 3.095 ;
        RECT 9.055 3.865 9.245 4.055 ;
        RECT 9.265 1.905 9.455 2.095 ;
      LAYER Metal1 ;
        RECT 2.510 4.340 2.770 4.420 ;
        RECT 5.870 4.340 6.130 4.420 ;
        RECT 9.230 4.340 9.490 4.420 ;
        RECT 2.510 3.580 2.980 4.340 ;
        RECT 3.740 3.580 4.000 4.340 ;
        RECT 4.640 3.580 4.900 4.340 ;
        RECT 5.660 3.580 6.130 4.340 ;
        RECT 8.000 3.580 8.260 4.340 ;
        RECT 9.020 3.580 9.490 4.340 ;
        RECT 1.055 3.210 1.330 3.370 ;
        RECT 1.070 1.780 1.330 3.210 ;
        RECT 1.055 1.620 1.330 1.780 ;
        RECT 1.550 3.210 1.825 3.370 ;
        RECT 1.550 2.630 1.810 3.210 ;
        RECT 2.510 2.630 2.770 3.580 ;
        RECT 5.870 3.370 6.130 3.580 ;
        RECT 2.975 3.210 3.250 3.370 ;
        RECT 1.550 2.370 2.770 2.630 ;
        RECT 1.550 1.780 1.810 2.370 ;
        RECT 1.550 1.620 1.825 1.780 ;
        RECT 2.510 1.410 2.770 2.370 ;
        RECT 2.990 1.780 3.250 3.210 ;
        RECT 2.975 1.620 3.250 1.780 ;
        RECT 5.870 3.210 7.105 3.370 ;
        RECT 8.750 3.210 9.025 3.370 ;
        RECT 5.870 1.780 6.130 3.210 ;
        RECT 8.750 1.780 9.010 3.210 ;
        RECT 5.870 1.620 7.105 1.780 ;
        RECT 8.750 1.620 9.025 1.780 ;
        RECT 5.870 1.410 6.130 1.620 ;
        RECT 9.230 1.410 9.490 3.580 ;
        RECT 1.310 0.810 1.570 1.410 ;
        RECT 2.510 0.810 2.980 1.410 ;
        RECT 3.230 0.810 3.490 1.410 ;
        RECT 5.150 0.810 5.410 1.410 ;
        RECT 5.660 0.810 6.130 1.410 ;
        RECT 8.510 0.810 8.770 1.410 ;
        RECT 9.020 0.810 9.490 1.410 ;
        RECT 2.510 0.620 2.770 0.810 ;
        RECT 5.870 0.620 6.130 0.810 ;
        RECT 9.230 0.620 9.490 0.810 ;
      LAYER Metal2 ;
        RECT 2.720 4.090 2.980 4.140 ;
        RECT 3.740 4.090 4.000 4.140 ;
        RECT 2.720 3.830 4.000 4.090 ;
        RECT 2.720 3.780 2.980 3.830 ;
        RECT 3.740 3.780 4.000 3.830 ;
        RECT 4.640 4.090 4.900 4.140 ;
        RECT 5.660 4.090 5.920 4.140 ;
        RECT 4.640 3.830 5.920 4.090 ;
        RECT 4.640 3.780 4.900 3.830 ;
        RECT 5.660 3.780 5.920 3.830 ;
        RECT 8.000 4.090 8.260 4.140 ;
        RECT 9.020 4.090 9.280 4.140 ;
        RECT 8.000 3.830 9.280 4.090 ;
        RECT 8.000 3.780 8.260 3.830 ;
        RECT 9.020 3.780 9.280 3.830 ;
        RECT 2.940 3.100 3.300 3.130 ;
        RECT 5.820 3.100 6.180 3.130 ;
        RECT 8.700 3.100 9.060 3.130 ;
        RECT 2.940 2.900 9.060 3.100 ;
        RECT 2.940 2.870 3.300 2.900 ;
        RECT 5.820 2.870 6.180 2.900 ;
        RECT 8.700 2.870 9.060 2.900 ;
        RECT 1.020 2.100 1.380 2.130 ;
        RECT 9.180 2.100 9.540 2.130 ;
        RECT 1.020 1.900 9.540 2.100 ;
        RECT 1.020 1.870 1.380 1.900 ;
        RECT 9.180 1.870 9.540 1.900 ;
  END
END sapix_ha_1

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
  OBS
      LAYER Via1 ;
        RECT 0.625 1.015 0.815 1.205 ;
        RECT 0.625 3.695 0.815 3.885 ;
        RECT 1.645 3.695 1.835 3.885 ;
        RECT 2.545 2.405 2.735 2.595 ;
  END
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
  OBS
      LAYER Via1 ;
        RECT 0.625 1.015 0.815 1.205 ;
        RECT 0.625 3.695 0.815 3.885 ;
        RECT 1.645 1.015 1.835 1.205 ;
        RECT 1.645 3.695 1.835 3.885 ;
        RECT 2.665 3.695 2.855 3.885 ;
        RECT 3.505 2.405 3.695 2.595 ;
  END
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
  OBS
      LAYER Via1 ;
        RECT 0.625 1.015 0.815 1.205 ;
        RECT 0.625 3.695 0.815 3.885 ;
        RECT 1.645 1.015 1.835 1.205 ;
        RECT 1.645 3.695 1.835 3.885 ;
        RECT 2.665 1.015 2.855 1.205 ;
        RECT 2.665 3.695 2.855 3.885 ;
        RECT 3.685 3.695 3.875 3.885 ;
        RECT 4.705 3.695 4.895 3.885 ;
        RECT 5.425 2.405 5.615 2.595 ;
  END
END sapix_inv_4

MACRO sapix_mux2_1
  CLASS CORE ;
  FOREIGN sapix_mux2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.160 BY 5.040 ;
  SYMMETRY X Y ;
  SITE sapix_site ;
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.426400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 3.210 1.345 3.370 ;
        RECT 6.335 3.210 6.610 3.370 ;
        RECT 0.110 1.780 0.370 3.210 ;
        RECT 6.350 1.780 6.610 3.210 ;
        RECT 0.110 1.620 1.345 1.780 ;
        RECT 6.335 1.620 6.610 1.780 ;
      LAYER Metal2 ;
        RECT 0.115 2.870 6.660 3.130 ;
    END
  END S
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213200 ;
    PORT
      LAYER Metal1 ;
        RECT 2.990 3.210 3.265 3.370 ;
        RECT 2.990 1.780 3.250 3.210 ;
        RECT 2.990 1.620 3.265 1.780 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213200 ;
    PORT
      LAYER Metal1 ;
        RECT 6.830 3.210 7.105 3.370 ;
        RECT 6.830 1.780 7.090 3.210 ;
        RECT 6.830 1.620 7.105 1.780 ;
    END
  END A1
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.863600 ;
    PORT
      LAYER Metal1 ;
        RECT 5.390 4.340 5.650 4.420 ;
        RECT 4.160 3.580 4.420 4.340 ;
        RECT 5.180 3.580 5.650 4.340 ;
        RECT 5.390 1.410 5.650 3.580 ;
        RECT 5.180 0.810 5.650 1.410 ;
        RECT 5.390 0.620 5.650 0.810 ;
      LAYER Metal2 ;
        RECT 4.160 4.090 4.420 4.140 ;
        RECT 5.180 4.090 5.440 4.140 ;
        RECT 4.160 3.830 5.440 4.090 ;
        RECT 4.160 3.780 4.420 3.830 ;
        RECT 5.180 3.780 5.440 3.830 ;
    END
  END X
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.830 0.240 1.090 1.410 ;
        RECT 2.240 0.240 2.500 1.410 ;
        RECT 4.160 0.240 4.420 1.410 ;
        RECT 6.080 0.240 6.340 1.410 ;
        RECT 0.000 -0.240 8.160 0.240 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 8.160 5.280 ;
        RECT 0.830 3.580 1.090 4.800 ;
        RECT 2.750 3.580 3.010 4.800 ;
        RECT 4.670 3.580 4.930 4.800 ;
        RECT 6.590 3.580 6.850 4.800 ;
    END
  END VDD
  OBS
      LAYER Via1 ;
        RECT 0.165 2.905 0.355 3.095 ;
        RECT 2.275 3.865 2.465 4.055 ;
        RECT 3.295 3.865 3.485 4.055 ;
        RECT 4.195 3.865 4.385 4.055 ;
        RECT 4.945 1.905 5.135 2.095 ;
        RECT 5.215 3.865 5.405 4.055 ;
        RECT 6.115 3.865 6.305 4.055 ;
        RECT 6.385 2.905 6.575 3.095 ;
        RECT 7.135 3.865 7.325 4.055 ;
        RECT 7.345 1.905 7.535 2.095 ;
      LAYER Metal1 ;
        RECT 1.550 4.340 1.810 4.420 ;
        RECT 3.470 4.340 3.730 4.420 ;
        RECT 7.310 4.340 7.570 4.420 ;
        RECT 1.340 3.580 1.810 4.340 ;
        RECT 2.240 3.580 2.500 4.340 ;
        RECT 3.260 3.580 3.730 4.340 ;
        RECT 6.080 3.580 6.340 4.340 ;
        RECT 7.100 3.580 7.570 4.340 ;
        RECT 1.550 2.630 1.810 3.580 ;
        RECT 2.495 3.210 2.770 3.370 ;
        RECT 2.510 2.630 2.770 3.210 ;
        RECT 1.550 2.370 2.770 2.630 ;
        RECT 1.550 1.410 1.810 2.370 ;
        RECT 2.510 1.780 2.770 2.370 ;
        RECT 2.495 1.620 2.770 1.780 ;
        RECT 3.470 2.630 3.730 3.580 ;
        RECT 4.415 3.210 4.690 3.370 ;
        RECT 4.430 2.630 4.690 3.210 ;
        RECT 3.470 2.370 4.690 2.630 ;
        RECT 3.470 1.410 3.730 2.370 ;
        RECT 4.430 1.780 4.690 2.370 ;
        RECT 4.415 1.620 4.690 1.780 ;
        RECT 4.910 3.210 5.185 3.370 ;
        RECT 4.910 1.780 5.170 3.210 ;
        RECT 4.910 1.620 5.185 1.780 ;
        RECT 7.310 1.410 7.570 3.580 ;
        RECT 1.340 0.810 1.810 1.410 ;
        RECT 2.750 0.810 3.010 1.410 ;
        RECT 3.260 0.810 3.730 1.410 ;
        RECT 4.670 0.810 4.930 1.410 ;
        RECT 6.590 0.810 6.850 1.410 ;
        RECT 7.100 0.810 7.570 1.410 ;
        RECT 1.550 0.620 1.810 0.810 ;
        RECT 3.470 0.620 3.730 0.810 ;
        RECT 7.310 0.620 7.570 0.810 ;
      LAYER Metal2 ;
        RECT 2.240 4.090 2.500 4.140 ;
        RECT 3.260 4.090 3.520 4.140 ;
        RECT 2.240 3.830 3.520 4.090 ;
        RECT 2.240 3.780 2.500 3.830 ;
        RECT 3.260 3.780 3.520 3.830 ;
        RECT 6.080 4.090 6.340 4.140 ;
        RECT 7.100 4.090 7.360 4.140 ;
        RECT 6.080 3.830 7.360 4.090 ;
        RECT 6.080 3.780 6.340 3.830 ;
        RECT 7.100 3.780 7.360 3.830 ;
        RECT 4.860 2.100 5.220 2.130 ;
        RECT 7.260 2.100 7.620 2.130 ;
        RECT 4.860 1.900 7.620 2.100 ;
        RECT 4.860 1.870 5.220 1.900 ;
        RECT 7.260 1.870 7.620 1.900 ;
  END
END sapix_mux2_1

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
      LAYER Via1 ;
        RECT 0.145 1.015 0.335 1.205 ;
        RECT 0.625 1.015 0.815 1.205 ;
        RECT 0.625 3.695 0.815 3.885 ;
        RECT 1.585 3.695 1.775 3.885 ;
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
      LAYER Via1 ;
        RECT 0.145 3.695 0.335 3.885 ;
        RECT 0.625 1.015 0.815 1.205 ;
        RECT 0.625 3.695 0.815 3.885 ;
        RECT 1.585 1.015 1.775 1.205 ;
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
