# TIEHL: outline for the datasheet tests
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TIEHL
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN TIEHL 0.000 0.000 ;
  SIZE 1.440 BY 5.040 ;
  SYMMETRY X Y ;
  SITE AmplegateSite ;
END TIEHL

END LIBRARY
