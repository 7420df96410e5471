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
            RECT 1.360 0.760 1.520 1.760 ;
            RECT 1.440 0.760 2.000 0.920 ;
            RECT 1.440 1.600 2.000 1.760 ;
            RECT 1.600 1.680 1.760 3.020 ;
            RECT 1.680 2.860 2.000 3.020 ;
            RECT 1.840 0.840 2.000 1.680 ;
            RECT 1.840 2.940 2.000 4.700 ;
            RECT 1.920 3.280 3.200 3.440 ;
            RECT 1.920 4.540 2.240 4.700 ;
            RECT 2.080 4.620 2.240 5.120 ;
            RECT 2.160 4.960 2.480 5.120 ;
            RECT 2.080 5.800 2.240 6.800 ;
            RECT 2.160 5.800 2.480 5.960 ;
            RECT 2.160 6.640 2.480 6.800 ;
            RECT 2.320 5.040 2.480 5.880 ;
            RECT 2.320 6.720 2.480 7.220 ;
            RECT 2.800 0.340 2.960 1.340 ;
            RECT 2.880 0.340 3.680 0.500 ;
            RECT 2.880 1.180 3.680 1.340 ;
            RECT 3.040 3.360 3.200 3.860 ;
            RECT 3.120 3.700 3.680 3.860 ;
            RECT 3.520 0.420 3.680 1.760 ;
            RECT 3.600 1.600 4.160 1.760 ;
            RECT 3.520 3.280 3.680 3.780 ;
            RECT 3.600 3.280 3.920 3.440 ;
            RECT 3.760 2.440 3.920 3.360 ;
            RECT 3.840 2.440 4.160 2.600 ;
            RECT 4.000 0.760 4.160 2.520 ;
            RECT 4.080 0.760 4.400 0.920 ;
            RECT 4.240 0.340 4.400 0.840 ;
            RECT 4.320 0.340 4.880 0.500 ;
            RECT 4.720 0.420 4.880 0.920 ;
            RECT 4.800 0.760 5.360 0.920 ;
            RECT 4.720 4.120 4.880 6.800 ;
            RECT 4.800 4.120 5.360 4.280 ;
            RECT 4.800 6.640 5.120 6.800 ;
            RECT 4.960 6.720 5.120 7.220 ;
            RECT 5.040 7.060 6.370 7.220 ;
            RECT 5.200 0.340 5.360 0.840 ;
            RECT 5.280 0.340 5.840 0.500 ;
            RECT 5.200 2.860 5.360 4.200 ;
            RECT 5.280 2.860 5.840 3.020 ;
            RECT 5.280 3.700 5.840 3.860 ;
            RECT 5.680 0.420 5.840 0.920 ;
            RECT 5.760 0.760 6.560 0.920 ;
            RECT 5.680 2.940 5.840 3.780 ;
            RECT 6.160 4.120 6.320 4.700 ;
            RECT 6.240 4.540 6.560 4.700 ;
            RECT 6.400 0.340 6.560 0.840 ;
            RECT 6.480 0.340 8.960 0.500 ;
            RECT 6.400 4.620 6.560 5.540 ;
            RECT 6.480 5.380 7.040 5.540 ;
            RECT 6.880 4.960 7.040 5.460 ;
            RECT 6.960 4.960 7.520 5.120 ;
            RECT 7.120 6.220 7.280 7.220 ;
            RECT 7.200 6.220 7.760 6.380 ;
            RECT 7.200 7.060 7.760 7.220 ;
            RECT 7.360 5.040 7.520 6.300 ;
            RECT 7.600 6.300 7.760 7.140 ;
            RECT 8.800 0.420 8.960 1.760 ;
            RECT 8.880 1.600 9.440 1.760 ;
            RECT 9.280 1.680 9.440 2.180 ;
            RECT 9.360 2.020 9.920 2.180 ;
            RECT 9.760 2.100 9.920 3.440 ;
            RECT 9.840 2.440 10.400 2.600 ;
            RECT 9.840 3.280 10.400 3.440 ;
            RECT 9.950 7.060 10.880 7.220 ;
            RECT 10.240 2.520 10.400 3.360 ;
            RECT 10.720 6.640 10.880 7.140 ;
            RECT 10.800 6.640 11.600 6.800 ;
            RECT 11.440 4.120 11.600 6.720 ;
            RECT 11.520 4.120 12.320 4.280 ;
            RECT 12.160 3.700 12.320 4.200 ;
            RECT 12.240 3.700 12.800 3.860 ;
            RECT 12.640 0.340 12.800 1.340 ;
            RECT 12.720 0.340 14.050 0.500 ;
            RECT 12.720 1.180 13.040 1.340 ;
            RECT 12.640 2.020 12.800 3.780 ;
            RECT 12.720 2.020 13.040 2.180 ;
            RECT 12.880 1.260 13.040 2.100 ;
            RECT 13.790 2.020 15.440 2.180 ;
            RECT 15.280 2.100 15.440 3.020 ;
            RECT 15.360 2.860 15.680 3.020 ;
            RECT 15.520 2.940 15.680 3.860 ;
            RECT 15.600 3.700 16.400 3.860 ;
            RECT 16.240 3.780 16.400 5.960 ;
            RECT 16.320 5.800 16.640 5.960 ;
            RECT 16.480 5.880 16.640 7.220 ;
            RECT 16.560 7.060 17.120 7.220 ;
            RECT 16.720 1.180 16.880 2.180 ;
            RECT 16.800 1.180 17.360 1.340 ;
            RECT 16.800 2.020 17.360 2.180 ;
            RECT 16.960 6.640 17.120 7.140 ;
            RECT 17.040 6.640 17.360 6.800 ;
            RECT 17.200 1.260 17.360 2.100 ;
            RECT 17.280 1.600 17.840 1.760 ;
            RECT 17.200 6.220 17.360 6.720 ;
            RECT 17.280 6.220 17.840 6.380 ;
            RECT 17.680 0.340 17.840 1.680 ;
            RECT 17.630 0.340 18.560 0.500 ;
            RECT 17.630 4.540 18.080 4.700 ;
            RECT 17.680 6.300 17.840 7.220 ;
            RECT 17.920 4.120 18.080 4.620 ;
            RECT 18.000 4.120 18.560 4.280 ;
            RECT 18.400 0.420 18.560 0.920 ;
            RECT 18.480 0.760 19.040 0.920 ;
            RECT 18.400 3.700 18.560 4.700 ;
            RECT 18.480 3.700 18.800 3.860 ;
            RECT 18.480 4.540 19.280 4.700 ;
            RECT 18.640 3.280 18.800 3.780 ;
            RECT 18.720 3.280 20.000 3.440 ;
            RECT 18.880 0.840 19.040 1.760 ;
            RECT 18.960 1.600 19.570 1.760 ;
            RECT 19.120 2.440 20.000 2.600 ;
            RECT 19.120 4.120 19.280 4.620 ;
            RECT 19.200 4.120 20.240 4.280 ;
            RECT 19.360 1.180 19.520 4.200 ;
            RECT 19.440 1.180 20.000 1.340 ;
            RECT 19.840 1.260 20.000 4.200 ;
            RECT 20.080 4.200 20.240 5.540 ;
            RECT 20.160 5.380 20.480 5.540 ;
            RECT 20.080 6.220 20.240 7.220 ;
            RECT 20.160 6.220 20.720 6.380 ;
            RECT 20.160 7.060 22.400 7.220 ;
            RECT 20.320 5.460 20.480 6.300 ;
            RECT 20.560 6.300 20.720 7.140 ;
            RECT 20.800 1.180 20.960 2.600 ;
            RECT 20.880 1.180 21.920 1.340 ;
            RECT 20.880 2.440 21.490 2.600 ;
            RECT 21.280 1.260 21.440 3.440 ;
            RECT 21.760 1.260 21.920 4.700 ;
            RECT 21.710 4.540 22.400 4.700 ;
            RECT 22.240 4.120 22.400 7.140 ;
            RECT 22.320 4.120 23.360 4.280 ;
            RECT 22.320 6.220 23.360 6.380 ;
            RECT 22.720 5.800 22.880 6.300 ;
            RECT 22.670 7.060 24.320 7.220 ;
            RECT 22.960 3.280 23.410 3.440 ;
            RECT 23.200 1.600 23.360 4.200 ;
            RECT 23.150 1.600 23.600 1.760 ;
            RECT 23.150 2.860 23.840 3.020 ;
            RECT 23.280 3.700 23.840 3.860 ;
            RECT 23.200 6.300 23.360 7.140 ;
            RECT 23.680 2.940 23.840 4.280 ;
            RECT 23.630 4.120 25.280 4.280 ;
            RECT 23.630 6.220 24.320 6.380 ;
            RECT 24.160 6.300 24.320 7.140 ;
            RECT 24.640 1.180 24.800 2.180 ;
            RECT 24.720 1.180 25.280 1.340 ;
            RECT 24.720 2.020 25.330 2.180 ;
            RECT 25.120 1.260 25.280 5.540 ;
            RECT 25.070 1.600 25.520 1.760 ;
            RECT 25.200 3.700 25.760 3.860 ;
            RECT 25.200 5.380 25.760 5.540 ;
            RECT 25.600 3.780 25.760 4.280 ;
            RECT 25.680 4.120 26.720 4.280 ;
            RECT 25.600 4.960 25.760 5.460 ;
            RECT 25.680 4.960 26.000 5.120 ;
            RECT 25.840 4.200 26.000 5.040 ;
            RECT 26.560 2.020 26.720 4.200 ;
            RECT 26.640 2.020 27.250 2.180 ;
            RECT 26.640 2.860 27.250 3.020 ;
            RECT 27.040 1.600 27.200 3.440 ;
            RECT 26.990 2.440 27.440 2.600 ;
            RECT 26.990 3.280 27.920 3.440 ;
            RECT 27.520 3.360 27.680 5.120 ;
            RECT 27.600 4.120 28.160 4.280 ;
            RECT 27.600 4.960 27.920 5.120 ;
            RECT 27.520 5.800 27.680 6.800 ;
            RECT 27.600 5.800 27.920 5.960 ;
            RECT 27.600 6.640 28.640 6.800 ;
            RECT 27.760 2.860 27.920 3.360 ;
            RECT 27.840 2.860 28.160 3.020 ;
            RECT 27.760 5.040 27.920 5.880 ;
            RECT 28.000 2.440 28.160 2.940 ;
            RECT 28.080 2.440 29.360 2.600 ;
            RECT 28.000 3.700 28.160 4.200 ;
            RECT 28.080 3.700 28.640 3.860 ;
            RECT 28.240 0.760 28.400 1.760 ;
            RECT 28.320 0.760 28.880 0.920 ;
            RECT 28.320 1.600 29.360 1.760 ;
            RECT 28.480 1.680 28.640 2.520 ;
            RECT 28.480 3.280 28.640 3.780 ;
            RECT 28.560 3.280 31.040 3.440 ;
            RECT 28.480 6.720 28.640 7.220 ;
            RECT 28.560 7.060 29.120 7.220 ;
            RECT 28.720 0.840 28.880 1.680 ;
            RECT 28.720 2.520 28.880 3.360 ;
            RECT 28.960 1.680 29.120 2.520 ;
            RECT 28.960 6.640 29.120 7.140 ;
            RECT 29.040 6.640 29.410 6.800 ;
            RECT 29.200 0.340 29.360 1.680 ;
            RECT 29.150 0.340 32.000 0.500 ;
            RECT 29.200 2.520 29.360 3.360 ;
            RECT 29.200 5.800 29.360 6.720 ;
            RECT 30.400 3.360 30.560 5.120 ;
            RECT 30.480 4.120 31.280 4.280 ;
            RECT 30.480 4.960 31.280 5.120 ;
            RECT 30.880 3.360 31.040 4.200 ;
            RECT 31.120 2.020 31.280 3.020 ;
            RECT 31.200 2.020 32.000 2.180 ;
            RECT 31.200 2.860 32.000 3.020 ;
            RECT 31.120 4.200 31.280 5.040 ;
            RECT 31.200 4.540 31.760 4.700 ;
            RECT 31.600 1.180 31.760 2.100 ;
            RECT 31.680 1.180 32.000 1.340 ;
            RECT 31.600 4.620 31.760 5.120 ;
            RECT 31.550 4.960 32.000 5.120 ;
            RECT 31.840 0.420 32.000 1.260 ;
            RECT 31.840 2.100 32.000 2.940 ;
            RECT 19.310 2.020 19.570 2.180 ;
            RECT 19.310 2.860 19.570 3.020 ;
            RECT 21.230 1.600 21.490 1.760 ;
            RECT 21.230 2.020 21.490 2.180 ;
            RECT 21.230 2.860 21.490 3.020 ;
            RECT 21.230 3.280 21.490 3.440 ;
            RECT 23.150 2.020 23.410 2.180 ;
            RECT 23.150 2.440 23.410 2.600 ;
            RECT 25.070 2.440 25.330 2.600 ;
            RECT 25.070 2.860 25.330 3.020 ;
            RECT 25.070 3.280 25.330 3.440 ;
            RECT 26.990 1.600 27.250 1.760 ;
            RECT 2.270 7.060 2.530 7.220 ;
            RECT 6.110 4.120 6.370 4.280 ;
            RECT 17.630 0.760 17.890 0.920 ;
            RECT 17.630 7.060 17.890 7.220 ;
            RECT 21.710 4.120 21.970 4.280 ;
            RECT 22.670 5.800 22.930 5.960 ;
            RECT 29.150 0.760 29.410 0.920 ;
            RECT 29.135 5.775 29.425 5.985 ;
        END
    END VKEEP
    PIN VDDH
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
        LAYER Metal1 ;
            RECT 0.000 7.415 32.160 7.705 ;
            RECT 0.160 0.760 0.320 5.120 ;
            RECT 0.240 0.760 0.800 0.920 ;
            RECT 0.240 2.440 0.800 2.600 ;
            RECT 0.240 3.280 0.800 3.440 ;
            RECT 0.240 4.960 0.610 5.120 ;
            RECT 0.160 6.640 0.800 6.800 ;
            RECT 0.400 5.040 0.560 7.560 ;
            RECT 0.350 5.380 1.520 5.540 ;
            RECT 0.640 0.840 0.800 3.360 ;
            RECT 0.720 2.860 1.280 3.020 ;
            RECT 0.880 3.700 1.040 4.700 ;
            RECT 0.960 3.700 1.520 3.860 ;
            RECT 0.960 4.540 1.520 4.700 ;
            RECT 1.120 2.940 1.280 3.780 ;
            RECT 1.120 4.620 1.280 5.460 ;
            RECT 1.360 3.780 1.520 4.620 ;
            RECT 1.360 5.460 1.520 6.800 ;
            RECT 1.440 6.640 1.760 6.800 ;
            RECT 1.600 6.720 1.760 7.560 ;
            RECT 2.800 4.540 2.960 5.540 ;
            RECT 2.880 4.540 3.680 4.700 ;
            RECT 2.880 5.380 3.200 5.540 ;
            RECT 2.800 6.640 2.960 7.560 ;
            RECT 2.880 6.640 3.440 6.800 ;
            RECT 3.040 5.460 3.200 5.960 ;
            RECT 3.120 5.800 3.440 5.960 ;
            RECT 3.280 5.880 3.440 6.720 ;
            RECT 3.520 4.620 3.680 5.540 ;
            RECT 3.600 5.380 3.920 5.540 ;
            RECT 3.760 5.460 3.920 5.960 ;
            RECT 3.840 5.800 4.450 5.960 ;
            RECT 3.760 6.640 3.920 7.560 ;
            RECT 3.840 6.640 4.450 6.800 ;
            RECT 4.000 4.120 4.160 5.120 ;
            RECT 4.080 4.120 4.400 4.280 ;
            RECT 4.080 4.960 4.450 5.120 ;
            RECT 4.240 3.280 4.400 4.200 ;
            RECT 4.320 3.280 4.880 3.440 ;
            RECT 4.240 5.040 4.400 7.560 ;
            RECT 4.480 1.600 4.640 2.600 ;
            RECT 4.560 1.600 5.360 1.760 ;
            RECT 4.560 2.440 4.880 2.600 ;
            RECT 4.720 2.520 4.880 3.360 ;
            RECT 5.200 1.680 5.360 2.180 ;
            RECT 5.280 2.020 5.840 2.180 ;
            RECT 5.200 4.960 5.360 5.960 ;
            RECT 5.280 4.960 5.840 5.120 ;
            RECT 5.280 5.800 6.080 5.960 ;
            RECT 5.680 1.600 5.840 2.100 ;
            RECT 5.760 1.600 7.040 1.760 ;
            RECT 5.680 5.040 5.840 5.880 ;
            RECT 5.920 5.880 6.080 6.380 ;
            RECT 6.000 6.220 6.800 6.380 ;
            RECT 6.640 6.300 6.800 7.560 ;
            RECT 6.880 1.180 7.040 1.680 ;
            RECT 6.960 1.180 7.520 1.340 ;
            RECT 7.120 2.020 7.280 3.020 ;
            RECT 7.200 2.020 8.000 2.180 ;
            RECT 7.200 2.860 8.240 3.020 ;
            RECT 7.360 1.260 7.520 2.100 ;
            RECT 7.840 1.600 8.000 2.100 ;
            RECT 7.920 1.600 8.480 1.760 ;
            RECT 7.840 4.960 8.290 5.120 ;
            RECT 8.080 2.440 8.240 2.940 ;
            RECT 8.160 2.440 8.960 2.600 ;
            RECT 8.080 5.040 8.240 7.560 ;
            RECT 8.320 1.680 8.480 2.520 ;
            RECT 8.800 2.520 8.960 3.020 ;
            RECT 8.880 2.860 9.440 3.020 ;
            RECT 9.280 2.940 9.440 4.280 ;
            RECT 9.360 4.120 9.680 4.280 ;
            RECT 9.520 4.200 9.680 4.700 ;
            RECT 9.600 4.540 10.160 4.700 ;
            RECT 10.000 4.120 10.160 4.620 ;
            RECT 10.080 4.120 10.880 4.280 ;
            RECT 10.720 2.860 10.880 4.200 ;
            RECT 10.800 2.860 11.360 3.020 ;
            RECT 11.200 2.940 11.360 3.440 ;
            RECT 11.280 3.280 11.840 3.440 ;
            RECT 11.680 0.340 11.840 1.340 ;
            RECT 11.760 0.340 12.320 0.500 ;
            RECT 11.760 1.180 12.320 1.340 ;
            RECT 11.680 2.860 11.840 3.360 ;
            RECT 11.760 2.860 12.320 3.020 ;
            RECT 11.920 1.260 12.080 2.180 ;
            RECT 12.000 2.020 12.320 2.180 ;
            RECT 11.920 4.960 12.080 7.560 ;
            RECT 11.870 5.380 12.320 5.540 ;
            RECT 11.870 6.640 12.320 6.800 ;
            RECT 12.160 0.420 12.320 1.260 ;
            RECT 12.160 2.100 12.320 2.940 ;
            RECT 13.360 1.180 13.520 3.440 ;
            RECT 13.440 1.180 14.960 1.340 ;
            RECT 13.440 3.280 14.000 3.440 ;
            RECT 13.840 2.860 14.000 3.860 ;
            RECT 13.920 2.860 14.480 3.020 ;
            RECT 13.920 3.700 14.720 3.860 ;
            RECT 14.320 0.340 14.480 1.260 ;
            RECT 14.400 0.340 15.440 0.500 ;
            RECT 14.320 2.940 14.480 3.780 ;
            RECT 14.560 3.780 14.720 4.280 ;
            RECT 14.640 4.120 15.200 4.280 ;
            RECT 14.800 0.420 14.960 1.260 ;
            RECT 15.040 4.200 15.200 4.700 ;
            RECT 15.120 4.540 15.920 4.700 ;
            RECT 15.280 0.420 15.440 0.920 ;
            RECT 15.360 0.760 16.160 0.920 ;
            RECT 15.760 4.620 15.920 7.560 ;
            RECT 16.000 0.840 16.160 2.600 ;
            RECT 16.080 2.440 16.400 2.600 ;
            RECT 16.240 2.520 16.400 3.020 ;
            RECT 16.320 2.860 17.120 3.020 ;
            RECT 16.720 4.120 16.880 5.120 ;
            RECT 16.800 4.120 17.360 4.280 ;
            RECT 16.800 4.960 17.360 5.120 ;
            RECT 16.960 2.940 17.120 3.440 ;
            RECT 17.040 3.280 17.360 3.440 ;
            RECT 17.200 3.360 17.360 5.040 ;
            RECT 19.120 5.380 19.280 7.560 ;
            RECT 19.200 5.380 19.810 5.540 ;
            RECT 19.600 4.960 19.760 7.560 ;
            RECT 26.800 4.960 26.960 7.560 ;
            RECT 26.750 4.960 27.010 5.120 ;
            RECT 0.350 5.800 0.610 5.960 ;
            RECT 0.350 6.220 0.610 6.380 ;
            RECT 4.190 5.380 4.450 5.540 ;
            RECT 4.190 6.220 4.450 6.380 ;
            RECT 8.030 5.380 8.290 5.540 ;
            RECT 8.030 5.800 8.290 5.960 ;
            RECT 8.030 6.220 8.290 6.380 ;
            RECT 8.030 6.640 8.290 6.800 ;
            RECT 11.870 4.960 12.130 5.120 ;
            RECT 11.870 5.800 12.130 5.960 ;
            RECT 11.870 6.220 12.130 6.380 ;
            RECT 15.710 4.960 15.970 5.120 ;
            RECT 15.710 5.380 15.970 5.540 ;
            RECT 15.710 5.800 15.970 5.960 ;
            RECT 15.710 6.220 15.970 6.380 ;
            RECT 15.710 6.640 15.970 6.800 ;
            RECT 19.550 4.960 19.810 5.120 ;
            RECT 19.550 5.800 19.810 5.960 ;
            RECT 19.550 6.220 19.810 6.380 ;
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
            RECT 19.840 0.000 20.000 0.500 ;
            RECT 20.320 0.000 20.480 3.440 ;
            RECT 20.800 0.000 20.960 0.500 ;
            RECT 21.760 0.000 21.920 0.500 ;
            RECT 22.240 0.000 22.400 3.440 ;
            RECT 22.190 2.440 22.880 2.600 ;
            RECT 22.720 0.000 22.880 2.520 ;
            RECT 23.630 0.760 24.320 0.920 ;
            RECT 24.160 0.000 24.320 3.440 ;
            RECT 24.640 0.000 24.800 0.500 ;
            RECT 25.600 0.000 25.760 0.920 ;
            RECT 25.680 0.760 26.240 0.920 ;
            RECT 26.080 0.000 26.240 3.440 ;
            RECT 26.160 1.180 26.720 1.340 ;
            RECT 26.560 0.000 26.720 1.260 ;
            RECT 20.270 1.600 20.530 1.760 ;
            RECT 20.270 2.020 20.530 2.180 ;
            RECT 20.270 2.440 20.530 2.600 ;
            RECT 20.270 2.860 20.530 3.020 ;
            RECT 20.270 3.280 20.530 3.440 ;
            RECT 22.190 1.600 22.450 1.760 ;
            RECT 22.190 2.020 22.450 2.180 ;
            RECT 22.190 2.860 22.450 3.020 ;
            RECT 22.190 3.280 22.450 3.440 ;
            RECT 24.110 1.600 24.370 1.760 ;
            RECT 24.110 2.020 24.370 2.180 ;
            RECT 24.110 2.440 24.370 2.600 ;
            RECT 24.110 2.860 24.370 3.020 ;
            RECT 24.110 3.280 24.370 3.440 ;
            RECT 26.030 1.600 26.290 1.760 ;
            RECT 26.030 2.020 26.290 2.180 ;
            RECT 26.030 2.440 26.290 2.600 ;
            RECT 26.030 2.860 26.290 3.020 ;
            RECT 26.030 3.280 26.290 3.440 ;
            RECT 19.790 0.340 20.050 0.500 ;
            RECT 20.750 0.340 21.010 0.500 ;
            RECT 21.710 0.340 21.970 0.500 ;
            RECT 22.670 0.340 22.930 0.500 ;
            RECT 24.590 0.340 24.850 0.500 ;
            RECT 25.550 0.340 25.810 0.500 ;
            RECT 26.510 0.340 26.770 0.500 ;
        END
    END VSS
END ovs_keepbias

END LIBRARY
