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
            RECT 0.880 4.540 1.040 5.120 ;
            RECT 0.830 4.540 1.090 4.700 ;
            RECT 0.815 4.935 1.105 5.145 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal1 ;
            RECT 1.360 2.860 1.520 6.800 ;
            RECT 1.310 2.860 1.570 3.020 ;
            RECT 1.310 3.280 1.570 3.440 ;
            RECT 1.310 4.960 1.570 5.120 ;
            RECT 1.310 5.380 1.570 5.540 ;
            RECT 1.295 5.775 1.585 5.985 ;
            RECT 1.310 6.220 1.570 6.380 ;
            RECT 1.310 6.640 1.570 6.800 ;
        END
    END Y
    PIN VDDH
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
        LAYER Metal1 ;
            RECT 0.000 7.415 1.920 7.705 ;
            RECT 0.400 4.960 0.560 7.560 ;
            RECT 0.350 4.960 0.610 5.120 ;
            RECT 0.350 5.380 0.610 5.540 ;
            RECT 0.350 5.800 0.610 5.960 ;
            RECT 0.350 6.220 0.610 6.380 ;
            RECT 0.350 6.640 0.610 6.800 ;
        END
    END VDDH
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
        LAYER Metal1 ;
            RECT 0.000 -0.145 1.920 0.145 ;
            RECT 0.400 0.000 0.560 3.440 ;
            RECT 0.350 2.860 0.610 3.020 ;
            RECT 0.350 3.280 0.610 3.440 ;
        END
    END VSS
END ovs_inv_1

END LIBRARY
