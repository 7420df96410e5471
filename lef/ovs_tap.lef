VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ovs_tap
    CLASS CORE WELLTAP ;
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
            RECT 0.400 4.960 0.560 7.560 ;
            RECT 0.350 4.960 0.610 5.120 ;
            RECT 0.350 5.380 0.610 5.540 ;
        END
    END VDDH
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
        LAYER Metal1 ;
            RECT 0.000 -0.145 0.960 0.145 ;
            RECT 0.400 0.000 0.560 3.440 ;
            RECT 0.350 2.860 0.610 3.020 ;
            RECT 0.350 3.280 0.610 3.440 ;
        END
    END VSS
END ovs_tap

END LIBRARY
