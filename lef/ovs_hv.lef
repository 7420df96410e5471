VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ovs_hv
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 0.480 BY 7.560 ;
END ovs_hv

END LIBRARY
