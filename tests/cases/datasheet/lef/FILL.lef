# FILL: outline for the datasheet tests
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO FILL
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN FILL 0.000 0.000 ;
  SIZE 0.480 BY 5.040 ;
  SYMMETRY X Y ;
  SITE AmplegateSite ;
END FILL

END LIBRARY
