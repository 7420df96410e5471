LAYER Metal1
  TYPE		ROUTING ;
  WIDTH		0.16 ;
  RESISTANCE RPERSQ 0.135 ;
END Metal1

LAYER Metal2
  TYPE		ROUTING ;
  DIRECTION	VERTICAL ;
  PITCH		0.48 ;
  WIDTH		0.20 ;
  MAXWIDTH	30 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00    1.00    10.00
  WIDTH 0.00        0.21    0.21    0.21
  WIDTH 0.39        0.21    0.24    0.24
  WIDTH 10.0        0.21    0.24    0.60 ;
  AREA      0.144 ;
  RESISTANCE RPERSQ 0.1O3 ;
  CAPACITANCE  CPERSQDIST 1.81E-05 ;
  EDGECAPACITANCE  4.47E-05 ;
END Metal2
