# Made up for tests/test_adders_wires.py: every figure of Metal2 differs from Metal3's, and Metal1
# and Metal4 differ from both. No figure is the kit's.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

PROPERTYDEFINITIONS
  LAYER routingPitch REAL ;
END PROPERTYDEFINITIONS

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  WIDTH 0.16 ;
  RESISTANCE RPERSQ 0.135 ;
  CAPACITANCE CPERSQDIST 3.5E-05 ;
  EDGECAPACITANCE 3.0E-05 ;
END Metal1

LAYER Via1
  TYPE CUT ;
  WIDTH 0.19 ;
  RESISTANCE 20 ;
END Via1

LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.5 ;
  WIDTH 0.25 ;
  MAXWIDTH 30 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00 1.00
  WIDTH 0.00 0.21 0.21
  WIDTH 0.39 0.21 0.24 ;
  MINIMUMCUT 2 WIDTH 1.4 ;
  #WIDTH 9 ;
  RESISTANCE RPERSQ 0.08 ;
  CAPACITANCE CPERSQDIST 2.0E-05 ;
  EDGECAPACITANCE 4.0E-05 ;
END Metal2

LAYER Metal3
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
  WIDTH 0.3 ;
  RESISTANCE RPERSQ 0.06 ;
  CAPACITANCE CPERSQDIST 1.5E-05 ;
  EDGECAPACITANCE 5.0E-05 ;
END Metal3

LAYER Metal4
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  WIDTH 0.4 ;
  RESISTANCE RPERSQ 0.05 ;
  CAPACITANCE CPERSQDIST 1.0E-05 ;
  EDGECAPACITANCE 6.0E-05 ;
END Metal4

VIA Via2_made_up DEFAULT
  LAYER Metal2 ;
    RECT -0.1 -0.1 0.1 0.1 ;
  LAYER Metal3 ;
    RECT -0.1 -0.1 0.1 0.1 ;
END Via2_made_up

END LIBRARY
