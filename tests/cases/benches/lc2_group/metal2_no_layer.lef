LAYER Metal1
  TYPE		ROUTING ;
  WIDTH		0.16 ;
  RESISTANCE RPERSQ 0.135 ;
END Metal1

