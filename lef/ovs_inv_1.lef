VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ovs_inv_1
    CLASS CORE ;
    ORIGIN 0 0 ;
    FOREIGN ovs_inv_1 0 0 ;
    SIZE 1.920 BY 7.560 ;
    SYMMETRY X Y ;
    SITE ovs_hv ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal1 ;
            RECT 0.830 4.070 1.090 4.330 ;
            RECT 0.830 4.200 1.090 4.620 ;
            RECT 0.830 4.490 1.090 4.750 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal1 ;
            RECT 0.350 2.810 0.610 3.070 ;
            RECT 0.350 2.940 0.610 3.360 ;
            RECT 0.350 3.230 0.610 3.490 ;
            RECT 0.350 3.360 0.610 3.780 ;
            RECT 0.350 3.650 0.610 3.910 ;
            RECT 0.350 3.780 0.610 4.200 ;
            RECT 0.350 4.070 0.610 4.330 ;
            RECT 0.350 4.200 0.610 4.620 ;
            RECT 0.350 4.490 0.610 4.750 ;
            RECT 0.350 4.620 0.610 5.040 ;
            RECT 0.350 4.910 0.610 5.170 ;
            RECT 0.350 5.040 0.610 5.460 ;
            RECT 0.350 5.330 0.610 5.590 ;
            RECT 0.350 5.460 0.610 5.880 ;
            RECT 0.350 5.750 0.610 6.010 ;
            RECT 0.350 5.880 0.610 6.300 ;
            RECT 0.350 6.170 0.610 6.430 ;
            RECT 0.350 6.300 0.610 6.720 ;
            RECT 0.350 6.590 0.610 6.850 ;
        END
    END Y
    PIN VDDH
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
        LAYER Metal1 ;
            RECT 0.000 7.415 1.920 7.705 ;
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
            RECT 0.000 -0.145 1.920 0.145 ;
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
END ovs_inv_1

END LIBRARY
