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
            RECT 2.270 4.910 2.770 5.170 ;
        END
    END HI
    PIN LO
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal1 ;
            RECT 0.110 3.230 0.610 3.490 ;
        END
    END LO
    PIN VDDH
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
        LAYER Metal1 ;
            RECT 0.000 7.415 2.880 7.705 ;
            RECT 1.310 4.910 1.570 7.560 ;
        END
    END VDDH
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
        LAYER Metal1 ;
            RECT 0.000 -0.145 2.880 0.145 ;
            RECT 1.310 0.000 1.570 3.490 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
        RECT 0.350 4.910 1.090 5.170 ;
        RECT 0.830 4.490 1.090 5.040 ;
        RECT 1.790 4.070 2.290 4.330 ;
        RECT 2.030 3.230 2.290 4.200 ;
        RECT 2.160 3.230 2.530 3.490 ;
    END
END ovs_tie

END LIBRARY
