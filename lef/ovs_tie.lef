VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ovs_tie
    CLASS CORE ;
    ORIGIN 0 0 ;
    FOREIGN ovs_tie 0 0 ;
    SIZE 2.880 BY 7.560 ;
    SYMMETRY X Y ;
    SITE ovs_hv ;
    PIN HI
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal1 ;
            RECT 2.270 4.910 2.530 5.170 ;
            RECT 2.400 4.910 2.640 5.170 ;
            RECT 2.510 4.910 2.770 5.170 ;
        END
    END HI
    PIN LO
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal1 ;
            RECT 0.110 3.230 0.370 3.490 ;
            RECT 0.240 3.230 0.480 3.490 ;
            RECT 0.350 3.230 0.610 3.490 ;
        END
    END LO
    PIN VDDH
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
        LAYER Metal1 ;
            RECT 0.000 7.415 2.880 7.705 ;
            RECT 1.310 4.910 1.570 5.170 ;
            RECT 1.440 4.910 1.680 5.170 ;
            RECT 1.550 4.910 1.810 5.170 ;
            RECT 1.680 4.910 1.920 5.170 ;
            RECT 1.550 5.750 1.810 6.010 ;
            RECT 1.550 5.880 1.810 6.300 ;
            RECT 1.680 5.750 1.920 6.010 ;
            RECT 1.550 6.170 1.810 6.430 ;
            RECT 1.550 6.300 1.810 6.720 ;
            RECT 1.550 6.590 1.810 6.850 ;
            RECT 1.680 6.590 1.920 6.850 ;
            RECT 1.790 4.910 2.050 5.170 ;
            RECT 1.790 5.040 2.050 5.460 ;
            RECT 1.790 5.330 2.050 5.590 ;
            RECT 1.790 5.460 2.050 5.880 ;
            RECT 1.790 5.750 2.050 6.010 ;
            RECT 1.790 6.590 2.050 6.850 ;
            RECT 1.790 6.720 2.050 7.140 ;
            RECT 1.790 7.010 2.050 7.270 ;
            RECT 1.790 7.140 2.050 7.560 ;
        END
    END VDDH
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
        LAYER Metal1 ;
            RECT 0.000 -0.145 2.880 0.145 ;
            RECT 0.110 0.000 0.370 0.420 ;
            RECT 0.110 0.290 0.370 0.550 ;
            RECT 0.110 0.420 0.370 0.840 ;
            RECT 0.110 0.710 0.370 0.970 ;
            RECT 0.240 0.710 0.480 0.970 ;
            RECT 0.350 0.710 0.610 0.970 ;
            RECT 0.350 0.840 0.610 1.260 ;
            RECT 0.350 1.130 0.610 1.390 ;
            RECT 0.350 1.260 0.610 1.680 ;
            RECT 0.350 1.550 0.610 1.810 ;
            RECT 0.480 1.550 0.720 1.810 ;
            RECT 0.590 1.550 0.850 1.810 ;
            RECT 0.720 1.550 0.960 1.810 ;
            RECT 0.830 1.550 1.090 1.810 ;
            RECT 0.960 1.550 1.200 1.810 ;
            RECT 1.070 1.550 1.330 1.810 ;
            RECT 1.200 1.550 1.440 1.810 ;
            RECT 1.310 1.550 1.570 1.810 ;
            RECT 1.310 1.680 1.570 2.100 ;
            RECT 1.310 1.970 1.570 2.230 ;
            RECT 1.310 2.100 1.570 2.520 ;
            RECT 1.310 2.390 1.570 2.650 ;
            RECT 1.440 2.390 1.680 2.650 ;
            RECT 1.310 3.230 1.570 3.490 ;
            RECT 1.440 3.230 1.680 3.490 ;
            RECT 1.550 2.390 1.810 2.650 ;
            RECT 1.550 2.520 1.810 2.940 ;
            RECT 1.550 2.810 1.810 3.070 ;
            RECT 1.550 2.940 1.810 3.360 ;
            RECT 1.550 3.230 1.810 3.490 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
        RECT 0.350 4.910 0.610 5.170 ;
        RECT 0.480 4.910 0.720 5.170 ;
        RECT 0.590 4.910 0.850 5.170 ;
        RECT 0.720 4.910 0.960 5.170 ;
        RECT 0.830 2.390 1.090 2.650 ;
        RECT 0.830 2.520 1.090 2.940 ;
        RECT 0.830 2.810 1.090 3.070 ;
        RECT 0.830 2.940 1.090 3.360 ;
        RECT 0.830 3.230 1.090 3.490 ;
        RECT 0.830 3.360 1.090 3.780 ;
        RECT 0.830 3.650 1.090 3.910 ;
        RECT 0.830 3.780 1.090 4.200 ;
        RECT 0.830 4.070 1.090 4.330 ;
        RECT 0.830 4.200 1.090 4.620 ;
        RECT 0.830 4.490 1.090 4.750 ;
        RECT 0.830 4.620 1.090 5.040 ;
        RECT 0.830 4.910 1.090 5.170 ;
        RECT 1.790 0.710 2.050 0.970 ;
        RECT 1.920 0.710 2.160 0.970 ;
        RECT 1.790 4.070 2.050 4.330 ;
        RECT 1.920 4.070 2.160 4.330 ;
        RECT 2.030 0.710 2.290 0.970 ;
        RECT 2.160 0.710 2.400 0.970 ;
        RECT 2.030 4.070 2.290 4.330 ;
        RECT 2.160 4.070 2.400 4.330 ;
        RECT 2.270 0.710 2.530 0.970 ;
        RECT 2.400 0.710 2.640 0.970 ;
        RECT 2.270 3.230 2.530 3.490 ;
        RECT 2.400 3.230 2.640 3.490 ;
        RECT 2.270 4.070 2.530 4.330 ;
        RECT 2.400 4.070 2.640 4.330 ;
        RECT 2.510 0.710 2.770 0.970 ;
        RECT 2.510 0.840 2.770 1.260 ;
        RECT 2.510 1.130 2.770 1.390 ;
        RECT 2.510 1.260 2.770 1.680 ;
        RECT 2.510 1.550 2.770 1.810 ;
        RECT 2.510 1.680 2.770 2.100 ;
        RECT 2.510 1.970 2.770 2.230 ;
        RECT 2.510 2.100 2.770 2.520 ;
        RECT 2.510 2.390 2.770 2.650 ;
        RECT 2.510 2.520 2.770 2.940 ;
        RECT 2.510 2.810 2.770 3.070 ;
        RECT 2.510 2.940 2.770 3.360 ;
        RECT 2.510 3.230 2.770 3.490 ;
        RECT 2.510 3.360 2.770 3.780 ;
        RECT 2.510 3.650 2.770 3.910 ;
        RECT 2.510 3.780 2.770 4.200 ;
        RECT 2.510 4.070 2.770 4.330 ;
    END
END ovs_tie

END LIBRARY
