# INV_8: written by amplegate.lef from the drawn layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO INV_8
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN INV_8 0.000 0.000 ;
  SIZE 3.840 BY 5.040 ;
  SYMMETRY X Y ;
  SITE AmplegateSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.8500 ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 3.580 0.845 4.570 ;
        RECT 0.615 3.290 0.845 3.580 ;
        RECT 0.615 0.860 0.685 1.150 ;
        RECT 0.685 0.550 0.845 1.575 ;
        RECT 1.705 0.550 1.865 1.575 ;
        RECT 1.705 1.785 1.865 4.570 ;
        RECT 2.725 1.785 2.885 4.570 ;
        RECT 0.620 1.575 2.950 1.785 ;
        RECT 2.725 0.550 2.885 1.575 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.9500 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 2.205 0.345 2.245 ;
        RECT 0.110 1.995 1.420 2.205 ;
        RECT 0.135 1.535 0.345 1.995 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 3.330 0.335 4.800 ;
        RECT 1.195 3.330 1.355 4.800 ;
        RECT 2.215 3.330 2.375 4.800 ;
        RECT 0.000 4.800 3.840 5.280 ;
        RECT 3.235 3.330 3.395 4.800 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.240 0.335 1.270 ;
        RECT 1.195 0.240 1.355 1.270 ;
        RECT 2.215 0.240 2.375 1.270 ;
        RECT 3.235 0.240 3.395 1.270 ;
        RECT 0.000 -0.240 3.840 0.240 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0.620 0.860 0.820 3.580 ;
  END
END INV_8

END LIBRARY
