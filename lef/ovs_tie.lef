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
            RECT 0.400 4.540 0.560 5.120 ;
            RECT 0.335 4.935 0.625 5.145 ;
        END
    END HI
    PIN LO
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal1 ;
            RECT 2.320 2.860 2.480 3.440 ;
            RECT 2.270 3.280 2.530 3.440 ;
            RECT 2.255 2.835 2.545 3.045 ;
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
        RECT 0.350 3.280 1.040 3.440 ;
        RECT 0.880 3.360 1.040 4.280 ;
        RECT 1.790 4.540 2.480 4.700 ;
        RECT 2.320 4.620 2.480 5.120 ;
        RECT 2.270 4.960 2.530 5.120 ;
        RECT 0.830 4.120 1.090 4.280 ;
    END
END ovs_tie

END LIBRARY
