VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ovs_tap
    CLASS CORE ;
    ORIGIN 0 0 ;
    FOREIGN ovs_tap 0 0 ;
    SIZE 0.960 BY 7.560 ;
    SYMMETRY X Y ;
    SITE ovs_hv ;
    PIN VDDH
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
        LAYER Metal1 ;
            RECT 0.000 7.415 0.960 7.705 ;
            RECT 0.350 4.910 0.610 5.170 ;
            RECT 0.350 5.040 0.610 5.460 ;
            RECT 0.350 5.330 0.610 5.590 ;
            RECT 0.350 5.460 0.610 5.880 ;
            RECT 0.350 5.750 0.610 6.010 ;
            RECT 0.350 5.880 0.610 6.300 ;
            RECT 0.350 6.170 0.610 6.430 ;
            RECT 0.350 6.300 0.610 6.720 ;
            RECT 0.350 6.590 0.610 6.850 ;
            RECT 0.350 6.720 0.610 7.140 ;
            RECT 0.350 7.010 0.610 7.270 ;
            RECT 0.350 7.140 0.610 7.560 ;
        END
    END VDDH
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
        LAYER Metal1 ;
            RECT 0.000 -0.145 0.960 0.145 ;
            RECT 0.350 0.000 0.610 0.420 ;
            RECT 0.350 0.290 0.610 0.550 ;
            RECT 0.350 0.420 0.610 0.840 ;
            RECT 0.350 0.710 0.610 0.970 ;
            RECT 0.350 0.840 0.610 1.260 ;
            RECT 0.350 1.130 0.610 1.390 ;
            RECT 0.350 1.260 0.610 1.680 ;
            RECT 0.350 1.550 0.610 1.810 ;
            RECT 0.350 1.680 0.610 2.100 ;
            RECT 0.350 1.970 0.610 2.230 ;
            RECT 0.350 2.100 0.610 2.520 ;
            RECT 0.350 2.390 0.610 2.650 ;
            RECT 0.350 2.520 0.610 2.940 ;
            RECT 0.350 2.810 0.610 3.070 ;
            RECT 0.350 2.940 0.610 3.360 ;
            RECT 0.350 3.230 0.610 3.490 ;
        END
    END VSS
END ovs_tap

END LIBRARY
