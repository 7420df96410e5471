VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ovs_keepbias
    CLASS CORE ;
    ORIGIN 0 0 ;
    FOREIGN ovs_keepbias 0 0 ;
    SIZE 32.160 BY 7.560 ;
    SYMMETRY X Y ;
    SITE ovs_hv ;
    PIN VKEEP
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal1 ;
            RECT 13.790 0.760 18.080 0.920 ;
            RECT 16.960 0.840 17.120 2.180 ;
            RECT 17.040 2.020 18.080 2.180 ;
            RECT 17.440 3.280 17.600 4.700 ;
            RECT 17.520 3.280 18.080 3.440 ;
            RECT 17.520 4.540 17.890 4.700 ;
            RECT 17.920 0.840 18.080 1.340 ;
            RECT 18.000 1.180 19.520 1.340 ;
            RECT 17.920 2.100 18.080 3.360 ;
            RECT 19.120 0.760 19.280 1.260 ;
            RECT 19.360 1.260 19.520 3.440 ;
            RECT 19.310 3.280 19.760 3.440 ;
            RECT 19.600 3.360 19.760 4.280 ;
            RECT 19.680 4.120 20.480 4.280 ;
            RECT 20.320 4.200 20.480 4.700 ;
            RECT 20.400 4.540 20.720 4.700 ;
            RECT 20.320 5.380 20.480 7.220 ;
            RECT 20.400 5.380 20.720 5.540 ;
            RECT 20.400 7.060 21.440 7.220 ;
            RECT 20.560 4.620 20.720 5.460 ;
            RECT 21.040 4.960 21.200 5.960 ;
            RECT 21.120 4.960 21.440 5.120 ;
            RECT 21.120 5.800 21.440 5.960 ;
            RECT 21.280 1.600 21.440 5.040 ;
            RECT 21.360 3.700 21.920 3.860 ;
            RECT 21.280 5.880 21.440 7.140 ;
            RECT 21.760 3.780 21.920 4.280 ;
            RECT 21.840 4.120 22.400 4.280 ;
            RECT 22.240 4.200 22.400 5.120 ;
            RECT 22.320 4.960 22.640 5.120 ;
            RECT 22.480 5.040 22.640 5.540 ;
            RECT 22.560 5.380 22.880 5.540 ;
            RECT 22.720 5.460 22.880 5.960 ;
            RECT 19.310 1.600 19.570 1.760 ;
            RECT 19.310 2.020 19.570 2.180 ;
            RECT 19.310 2.440 19.570 2.600 ;
            RECT 19.310 2.860 19.570 3.020 ;
            RECT 21.230 1.600 21.490 1.760 ;
            RECT 21.230 2.020 21.490 2.180 ;
            RECT 21.230 2.440 21.490 2.600 ;
            RECT 21.230 2.860 21.490 3.020 ;
            RECT 21.230 3.280 21.490 3.440 ;
            RECT 22.670 5.800 22.930 5.960 ;
            RECT 19.055 0.735 19.345 0.945 ;
        END
    END VKEEP
    PIN VDDH
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
        LAYER Metal1 ;
            RECT 0.000 7.415 32.160 7.705 ;
            RECT 0.160 4.960 0.800 5.120 ;
            RECT 0.160 5.800 0.610 5.960 ;
            RECT 0.400 5.040 0.560 7.560 ;
            RECT 0.350 6.640 0.800 6.800 ;
            RECT 3.520 4.540 3.680 5.540 ;
            RECT 3.600 4.540 4.400 4.700 ;
            RECT 3.600 5.380 4.450 5.540 ;
            RECT 4.240 4.620 4.400 7.560 ;
            RECT 7.840 4.960 8.290 5.120 ;
            RECT 7.840 6.220 8.290 6.380 ;
            RECT 8.080 5.040 8.240 7.560 ;
            RECT 11.920 4.960 12.080 7.560 ;
            RECT 15.760 4.960 15.920 7.560 ;
            RECT 18.880 6.220 19.040 7.560 ;
            RECT 18.960 6.220 19.810 6.380 ;
            RECT 19.600 4.960 19.760 7.560 ;
            RECT 26.800 4.960 26.960 7.560 ;
            RECT 26.750 4.960 27.010 5.120 ;
            RECT 0.350 5.380 0.610 5.540 ;
            RECT 0.350 6.220 0.610 6.380 ;
            RECT 4.190 4.960 4.450 5.120 ;
            RECT 4.190 5.800 4.450 5.960 ;
            RECT 4.190 6.220 4.450 6.380 ;
            RECT 4.190 6.640 4.450 6.800 ;
            RECT 8.030 5.380 8.290 5.540 ;
            RECT 8.030 5.800 8.290 5.960 ;
            RECT 8.030 6.640 8.290 6.800 ;
            RECT 11.870 4.960 12.130 5.120 ;
            RECT 11.870 5.380 12.130 5.540 ;
            RECT 11.870 5.800 12.130 5.960 ;
            RECT 11.870 6.220 12.130 6.380 ;
            RECT 11.870 6.640 12.130 6.800 ;
            RECT 15.710 4.960 15.970 5.120 ;
            RECT 15.710 5.380 15.970 5.540 ;
            RECT 15.710 5.800 15.970 5.960 ;
            RECT 15.710 6.220 15.970 6.380 ;
            RECT 15.710 6.640 15.970 6.800 ;
            RECT 19.550 4.960 19.810 5.120 ;
            RECT 19.550 5.380 19.810 5.540 ;
            RECT 19.550 5.800 19.810 5.960 ;
            RECT 19.550 6.640 19.810 6.800 ;
        END
    END VDDH
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
        LAYER Metal1 ;
            RECT 0.000 -0.145 32.160 0.145 ;
            RECT 19.840 0.000 20.000 0.920 ;
            RECT 19.790 0.760 20.480 0.920 ;
            RECT 20.080 2.860 20.530 3.020 ;
            RECT 20.320 0.000 20.480 3.440 ;
            RECT 20.270 3.280 20.720 3.440 ;
            RECT 20.800 0.000 20.960 0.920 ;
            RECT 20.750 0.760 22.930 0.920 ;
            RECT 21.520 0.000 21.680 0.840 ;
            RECT 22.240 0.000 22.400 3.440 ;
            RECT 22.190 1.600 22.640 1.760 ;
            RECT 22.190 2.860 22.640 3.020 ;
            RECT 22.720 0.000 22.880 0.840 ;
            RECT 23.200 0.000 23.360 0.920 ;
            RECT 23.280 0.760 23.840 0.920 ;
            RECT 23.680 0.000 23.840 0.840 ;
            RECT 23.680 1.600 23.840 2.600 ;
            RECT 23.760 1.600 24.370 1.760 ;
            RECT 23.760 2.440 24.560 2.600 ;
            RECT 24.160 0.000 24.320 3.440 ;
            RECT 24.240 1.180 24.800 1.340 ;
            RECT 24.640 0.000 24.800 1.260 ;
            RECT 25.550 0.760 26.240 0.920 ;
            RECT 25.840 2.440 26.480 2.600 ;
            RECT 26.080 0.000 26.240 3.440 ;
            RECT 26.030 1.600 26.480 1.760 ;
            RECT 26.510 0.760 26.960 0.920 ;
            RECT 26.800 0.000 26.960 0.840 ;
            RECT 20.270 1.600 20.530 1.760 ;
            RECT 20.270 2.020 20.530 2.180 ;
            RECT 20.270 2.440 20.530 2.600 ;
            RECT 22.190 2.020 22.450 2.180 ;
            RECT 22.190 2.440 22.450 2.600 ;
            RECT 22.190 3.280 22.450 3.440 ;
            RECT 24.110 2.020 24.370 2.180 ;
            RECT 24.110 2.860 24.370 3.020 ;
            RECT 24.110 3.280 24.370 3.440 ;
            RECT 26.030 2.020 26.290 2.180 ;
            RECT 26.030 2.860 26.290 3.020 ;
            RECT 26.030 3.280 26.290 3.440 ;
            RECT 20.750 0.340 21.010 0.500 ;
            RECT 23.630 0.340 23.890 0.500 ;
            RECT 24.590 0.340 24.850 0.500 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
        RECT 1.360 1.600 1.520 2.600 ;
        RECT 1.440 1.600 2.480 1.760 ;
        RECT 1.440 2.440 2.000 2.600 ;
        RECT 1.600 5.800 1.760 6.800 ;
        RECT 1.680 5.800 2.000 5.960 ;
        RECT 1.680 6.640 2.480 6.800 ;
        RECT 1.840 2.520 2.000 5.880 ;
        RECT 2.320 1.680 2.480 2.180 ;
        RECT 2.400 2.020 2.960 2.180 ;
        RECT 2.320 6.720 2.480 7.220 ;
        RECT 2.800 1.180 2.960 2.100 ;
        RECT 2.880 1.180 3.440 1.340 ;
        RECT 3.280 1.260 3.440 1.760 ;
        RECT 3.360 1.600 3.680 1.760 ;
        RECT 3.520 1.680 3.680 2.180 ;
        RECT 3.600 2.020 4.880 2.180 ;
        RECT 4.720 2.100 4.880 3.440 ;
        RECT 4.800 2.440 5.600 2.600 ;
        RECT 4.800 3.280 5.120 3.440 ;
        RECT 4.720 4.120 4.880 5.540 ;
        RECT 4.800 4.120 5.120 4.280 ;
        RECT 4.800 5.380 5.120 5.540 ;
        RECT 4.960 3.360 5.120 4.200 ;
        RECT 4.960 5.460 5.120 6.380 ;
        RECT 5.040 6.220 5.840 6.380 ;
        RECT 5.440 1.180 5.600 2.520 ;
        RECT 5.520 1.180 6.370 1.340 ;
        RECT 5.680 6.300 5.840 6.800 ;
        RECT 5.760 6.640 6.800 6.800 ;
        RECT 6.110 2.440 6.560 2.600 ;
        RECT 6.400 2.020 6.560 2.520 ;
        RECT 6.480 2.020 8.000 2.180 ;
        RECT 6.640 6.720 6.800 7.220 ;
        RECT 6.720 7.060 7.520 7.220 ;
        RECT 7.360 4.120 7.520 7.140 ;
        RECT 7.440 4.120 8.720 4.280 ;
        RECT 7.840 1.180 8.000 2.100 ;
        RECT 7.920 1.180 8.720 1.340 ;
        RECT 8.560 0.760 8.720 1.260 ;
        RECT 8.640 0.760 10.210 0.920 ;
        RECT 8.560 4.200 8.720 7.220 ;
        RECT 8.640 7.060 10.210 7.220 ;
        RECT 10.000 1.600 10.160 2.180 ;
        RECT 10.080 2.020 10.400 2.180 ;
        RECT 10.240 2.100 10.400 3.860 ;
        RECT 10.320 3.700 10.880 3.860 ;
        RECT 10.720 3.780 10.880 4.280 ;
        RECT 10.800 4.120 12.560 4.280 ;
        RECT 12.400 4.200 12.560 7.220 ;
        RECT 12.480 7.060 14.050 7.220 ;
        RECT 13.840 2.860 14.000 4.700 ;
        RECT 22.670 6.640 23.840 6.800 ;
        RECT 23.200 1.600 23.360 3.440 ;
        RECT 23.150 3.280 23.600 3.440 ;
        RECT 23.440 3.360 23.600 4.280 ;
        RECT 23.520 4.120 24.080 4.280 ;
        RECT 23.680 6.220 23.840 6.720 ;
        RECT 23.760 6.220 24.080 6.380 ;
        RECT 23.920 4.200 24.080 6.300 ;
        RECT 24.000 4.960 24.560 5.120 ;
        RECT 24.400 5.040 24.560 5.540 ;
        RECT 24.480 5.380 25.280 5.540 ;
        RECT 24.880 4.540 25.040 5.460 ;
        RECT 24.960 4.540 25.280 4.700 ;
        RECT 25.120 1.600 25.280 4.620 ;
        RECT 25.120 5.460 25.280 6.800 ;
        RECT 25.200 6.640 25.520 6.800 ;
        RECT 25.360 6.720 25.520 7.220 ;
        RECT 25.440 7.060 26.000 7.220 ;
        RECT 25.840 4.120 26.000 5.540 ;
        RECT 25.920 4.120 26.720 4.280 ;
        RECT 25.920 5.380 26.240 5.540 ;
        RECT 25.840 6.640 26.000 7.140 ;
        RECT 25.920 6.640 26.240 6.800 ;
        RECT 26.080 5.460 26.240 6.720 ;
        RECT 26.560 3.700 26.720 4.200 ;
        RECT 26.640 3.700 26.960 3.860 ;
        RECT 26.800 3.280 26.960 3.780 ;
        RECT 26.880 3.280 27.250 3.440 ;
        RECT 27.040 1.600 27.200 3.360 ;
        RECT 26.990 1.600 27.680 1.760 ;
        RECT 27.520 1.180 27.680 1.680 ;
        RECT 27.600 1.180 28.160 1.340 ;
        RECT 28.000 1.260 28.160 1.760 ;
        RECT 28.080 1.600 28.400 1.760 ;
        RECT 28.000 5.380 28.160 6.380 ;
        RECT 28.080 5.380 28.880 5.540 ;
        RECT 28.080 6.220 28.640 6.380 ;
        RECT 28.240 1.680 28.400 2.180 ;
        RECT 28.320 2.020 28.640 2.180 ;
        RECT 28.480 2.100 28.640 2.600 ;
        RECT 28.560 2.440 28.880 2.600 ;
        RECT 28.480 3.280 28.640 5.460 ;
        RECT 28.560 3.280 28.880 3.440 ;
        RECT 28.480 6.300 28.640 6.800 ;
        RECT 28.560 6.640 30.080 6.800 ;
        RECT 28.720 2.520 28.880 3.360 ;
        RECT 28.720 5.460 28.880 5.960 ;
        RECT 28.800 5.800 29.360 5.960 ;
        RECT 29.200 5.380 29.360 5.880 ;
        RECT 29.920 6.720 30.080 7.220 ;
        RECT 30.000 7.060 30.560 7.220 ;
        RECT 30.400 6.640 30.560 7.140 ;
        RECT 30.480 6.640 31.040 6.800 ;
        RECT 30.880 6.720 31.040 7.220 ;
        RECT 30.960 7.060 31.520 7.220 ;
        RECT 31.360 5.800 31.520 7.140 ;
        RECT 31.440 5.800 31.760 5.960 ;
        RECT 31.600 4.960 31.760 5.880 ;
        RECT 31.550 4.960 31.810 5.120 ;
        RECT 23.150 1.600 23.410 1.760 ;
        RECT 23.150 2.020 23.410 2.180 ;
        RECT 23.150 2.440 23.410 2.600 ;
        RECT 23.150 2.860 23.410 3.020 ;
        RECT 25.070 1.600 25.330 1.760 ;
        RECT 25.070 2.020 25.330 2.180 ;
        RECT 25.070 2.440 25.330 2.600 ;
        RECT 25.070 2.860 25.330 3.020 ;
        RECT 25.070 3.280 25.330 3.440 ;
        RECT 26.990 2.020 27.250 2.180 ;
        RECT 26.990 2.440 27.250 2.600 ;
        RECT 26.990 2.860 27.250 3.020 ;
        RECT 2.270 7.060 2.530 7.220 ;
        RECT 9.950 1.600 10.210 1.760 ;
        RECT 13.790 2.860 14.050 3.020 ;
        RECT 13.790 4.540 14.050 4.700 ;
        RECT 29.150 5.380 29.410 5.540 ;
    END
END ovs_keepbias

END LIBRARY
