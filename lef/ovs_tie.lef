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
            RECT 1.310 5.040 1.570 5.460 ;
            RECT 1.310 5.330 1.570 5.590 ;
            RECT 1.310 5.460 1.570 5.880 ;
            RECT 1.310 5.750 1.570 6.010 ;
            RECT 1.310 5.880 1.570 6.300 ;
            RECT 1.310 6.170 1.570 6.430 ;
            RECT 1.310 6.300 1.570 6.720 ;
            RECT 1.310 6.590 1.570 6.850 ;
            RECT 1.310 6.720 1.570 7.140 ;
            RECT 1.310 7.010 1.570 7.270 ;
            RECT 1.310 7.140 1.570 7.560 ;
        END
    END VDDH
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
        LAYER Metal1 ;
            RECT 0.000 -0.145 2.880 0.145 ;
            RECT 1.310 0.000 1.570 0.420 ;
            RECT 1.310 0.290 1.570 0.550 ;
            RECT 1.310 0.420 1.570 0.840 ;
            RECT 1.310 0.710 1.570 0.970 ;
            RECT 1.310 0.840 1.570 1.260 ;
            RECT 1.310 1.130 1.570 1.390 ;
            RECT 1.310 1.260 1.570 1.680 ;
            RECT 1.310 1.550 1.570 1.810 ;
            RECT 1.310 1.680 1.570 2.100 ;
            RECT 1.310 1.970 1.570 2.230 ;
            RECT 1.310 2.100 1.570 2.520 ;
            RECT 1.310 2.390 1.570 2.650 ;
            RECT 1.310 2.520 1.570 2.940 ;
            RECT 1.310 2.810 1.570 3.070 ;
            RECT 1.310 2.940 1.570 3.360 ;
            RECT 1.310 3.230 1.570 3.490 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
        RECT 0.350 4.910 0.610 5.170 ;
        RECT 0.480 4.910 0.720 5.170 ;
        RECT 0.590 4.910 0.850 5.170 ;
        RECT 0.720 4.910 0.960 5.170 ;
        RECT 0.830 4.490 1.090 4.750 ;
        RECT 0.830 4.620 1.090 5.040 ;
        RECT 0.830 4.910 1.090 5.170 ;
        RECT 1.790 4.070 2.050 4.330 ;
        RECT 1.920 4.070 2.160 4.330 ;
        RECT 2.030 3.650 2.290 3.910 ;
        RECT 2.030 3.780 2.290 4.200 ;
        RECT 2.160 3.650 2.400 3.910 ;
        RECT 2.030 4.070 2.290 4.330 ;
        RECT 2.270 3.230 2.530 3.490 ;
        RECT 2.270 3.360 2.530 3.780 ;
        RECT 2.270 3.650 2.530 3.910 ;
    END
END ovs_tie

END LIBRARY
