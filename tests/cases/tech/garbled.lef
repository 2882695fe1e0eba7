VERSION 5.8 ;

LAYER Metal3
  TYPE ROUTING ;
  WIDTH 0.20 ;
  RESISTANCE RPERSQ 0.1O3 ;
  CAPACITANCE CPERSQDIST 1.20E-05 ;
  EDGECAPACITANCE 4.48E-05 ;
END Metal3

END LIBRARY
