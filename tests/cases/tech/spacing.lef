VERSION 5.8 ;

LAYER Metal3
  TYPE ROUTING ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00    1.00    10.00
  WIDTH 0.00        0.21    0.21    0.21
  WIDTH 0.39        0.21    0.24    0.24 ;
  WIDTH 0.20 ;
  MINIMUMCUT 2 WIDTH 1.4 ;
  RESISTANCE RPERSQ 0.103 ;
  CAPACITANCE CPERSQDIST 1.20E-05 ;
  EDGECAPACITANCE 4.48E-05 ;
END Metal3

LAYER Via3
  TYPE CUT ;
  #RESISTANCE 0.68 ;
  RESISTANCE 20 ;
END Via3

END LIBRARY
