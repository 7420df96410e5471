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
            RECT 0.400 4.960 0.560 5.540 ;
            RECT 0.350 4.960 0.610 5.120 ;
            RECT 0.335 5.355 0.625 5.565 ;
        END
    END HI
    PIN LO
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal1 ;
            RECT 2.320 2.860 2.480 3.440 ;
            RECT 2.255 3.255 2.545 3.465 ;
        END
    END LO
    PIN VDDH
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
        LAYER Metal1 ;
            RECT 0.000 7.415 2.880 7.705 ;
            RECT 1.360 4.960 1.520 7.560 ;
            RECT 1.310 4.960 1.570 5.120 ;
        END
    END VDDH
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
        LAYER Metal1 ;
            RECT 0.000 -0.145 2.880 0.145 ;
            RECT 1.360 0.000 1.520 3.440 ;
            RECT 1.310 3.280 1.570 3.440 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
        RECT 0.350 3.280 0.800 3.440 ;
        RECT 0.640 3.360 0.800 4.280 ;
        RECT 0.720 4.120 1.090 4.280 ;
        RECT 1.840 4.540 2.000 5.120 ;
        RECT 1.920 4.960 2.530 5.120 ;
        RECT 1.790 4.540 2.050 4.700 ;
    END
END ovs_tie

END LIBRARY
