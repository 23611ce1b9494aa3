VERSION 5.8 ;
LAYER GatPoly
  TYPE MASTERSLICE ;
END GatPoly
LAYER Metal1
  TYPE ROUTING ;
END Metal1
LAYER Via1
  TYPE CUT ;
END Via1
LAYER Metal2
  TYPE ROUTING ;
END Metal2
LAYER Via2
  TYPE CUT ;
END Via2
LAYER Metal3
  TYPE ROUTING ;
END Metal3
END LIBRARY
