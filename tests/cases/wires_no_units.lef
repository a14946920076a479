LAYER met1
  TYPE ROUTING ;
  WIDTH 0.14 ;                 # Met1 1
  EDGECAPACITANCE 40.567E-6 ;
  CAPACITANCE CPERSQDIST 25.7784E-6 ;
  RESISTANCE RPERSQ 0.125 ;
END met1
