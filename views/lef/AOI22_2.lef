# AOI22_2: written by amplegate.lef from the drawn layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO AOI22_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN AOI22_2 0.000 0.000 ;
  SIZE 5.760 BY 5.040 ;
  SYMMETRY X Y ;
  SITE AmplegateSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.9000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 0.860 2.375 1.150 ;
        RECT 2.215 0.550 2.375 0.860 ;
        RECT 3.720 0.860 3.930 1.150 ;
        RECT 3.745 0.550 3.905 0.860 ;
        RECT 0.365 1.995 3.970 2.205 ;
        RECT 0.685 3.580 0.845 4.570 ;
        RECT 0.615 3.290 0.845 3.580 ;
        RECT 2.215 3.580 2.375 4.570 ;
        RECT 2.055 3.290 2.375 3.580 ;
    END
  END Y
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6500 ;
    PORT
      LAYER Metal1 ;
        RECT 3.935 2.415 5.245 2.625 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6500 ;
    PORT
      LAYER Metal1 ;
        RECT 4.190 1.995 5.245 2.205 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6500 ;
    PORT
      LAYER Metal1 ;
        RECT 2.405 2.415 3.460 2.625 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6500 ;
    PORT
      LAYER Metal1 ;
        RECT 0.875 2.415 1.930 2.625 ;
    END
  END B2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.745 3.330 3.905 4.800 ;
        RECT 0.000 4.800 5.760 5.280 ;
        RECT 4.765 3.330 4.925 4.800 ;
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
        RECT 4.765 0.240 4.925 1.270 ;
        RECT 0.000 -0.240 5.760 0.240 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.685 0.550 0.845 1.575 ;
      RECT 1.705 0.550 1.865 1.575 ;
      RECT 0.620 1.575 2.950 1.785 ;
      RECT 2.725 0.550 2.885 1.575 ;
      RECT 3.235 0.550 3.395 1.575 ;
      RECT 4.255 0.550 4.415 1.575 ;
      RECT 3.170 1.575 5.500 1.785 ;
      RECT 5.275 0.550 5.435 1.575 ;
      RECT 0.175 3.045 0.335 4.570 ;
      RECT 1.195 3.045 1.355 4.570 ;
      RECT 1.705 3.045 1.865 4.570 ;
      RECT 2.725 3.045 2.885 4.570 ;
      RECT 3.235 3.045 3.395 4.570 ;
      RECT 4.255 3.045 4.415 4.570 ;
      RECT 5.275 3.045 5.435 4.570 ;
      RECT 0.110 2.835 5.500 3.045 ;
    LAYER Metal2 ;
      RECT 3.725 0.860 3.925 2.245 ;
      RECT 0.620 1.955 0.820 3.580 ;
      RECT 2.060 0.860 2.260 3.580 ;
  END
END AOI22_2

END LIBRARY
