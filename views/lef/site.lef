# Site of the amplegate row template: written by amplegate.lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE AmplegateSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 5.040 ;
END AmplegateSite

END LIBRARY
