# AOI21_4: written by amplegate.lef from the drawn layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO AOI21_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN AOI21_4 0.000 0.000 ;
  SIZE 5.280 BY 5.040 ;
  SYMMETRY X Y ;
  SITE AmplegateSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.2200 ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 0.860 2.375 1.150 ;
        RECT 2.215 0.550 2.375 0.860 ;
        RECT 3.745 3.580 3.905 4.570 ;
        RECT 3.720 3.290 3.930 3.580 ;
        RECT 3.235 0.550 3.395 1.995 ;
        RECT 4.765 2.205 4.925 4.570 ;
        RECT 1.895 1.995 4.990 2.205 ;
        RECT 4.255 0.550 4.415 1.995 ;
    END
  END Y
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9750 ;
    PORT
      LAYER Metal1 ;
        RECT 0.875 2.415 2.185 2.625 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9750 ;
    PORT
      LAYER Metal1 ;
        RECT 0.365 1.995 1.420 2.205 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9750 ;
    PORT
      LAYER Metal1 ;
        RECT 2.405 2.415 3.715 2.625 ;
    END
  END B1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 3.330 0.845 4.800 ;
        RECT 1.705 3.330 1.865 4.800 ;
        RECT 0.000 4.800 5.280 5.280 ;
        RECT 2.725 3.330 2.885 4.800 ;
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
        RECT 3.745 0.240 3.905 1.270 ;
        RECT 4.765 0.240 4.925 1.270 ;
        RECT 0.000 -0.240 5.280 0.240 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.685 0.550 0.845 1.575 ;
      RECT 1.705 0.550 1.865 1.575 ;
      RECT 0.620 1.575 2.950 1.785 ;
      RECT 2.725 0.550 2.885 1.575 ;
      RECT 0.175 3.045 0.335 4.570 ;
      RECT 1.195 3.045 1.355 4.570 ;
      RECT 2.215 3.045 2.375 4.570 ;
      RECT 3.235 3.045 3.395 4.570 ;
      RECT 4.255 3.045 4.415 4.570 ;
      RECT 0.110 2.835 4.480 3.045 ;
    LAYER Metal2 ;
      RECT 2.060 0.860 2.260 2.245 ;
      RECT 3.725 1.955 3.925 3.580 ;
  END
END AOI21_4

END LIBRARY
