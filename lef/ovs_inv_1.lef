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
            RECT 0.830 3.650 1.090 4.330 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal1 ;
            RECT 0.350 2.810 0.610 6.850 ;
        END
    END Y
    PIN VDDH
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
        LAYER Metal1 ;
            RECT 0.000 7.415 1.920 7.705 ;
            RECT 1.310 4.910 1.570 7.560 ;
        END
    END VDDH
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
        LAYER Metal1 ;
            RECT 0.000 -0.145 1.920 0.145 ;
            RECT 1.310 0.000 1.570 3.490 ;
        END
    END VSS
END ovs_inv_1

END LIBRARY
