# NOR3_2: written by amplegate.lef from the drawn layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO NOR3_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN NOR3_2 0.000 0.000 ;
  SIZE 4.320 BY 5.040 ;
  SYMMETRY X Y ;
  SITE AmplegateSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.0100 ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 0.550 0.845 1.575 ;
        RECT 1.705 0.550 1.865 1.575 ;
        RECT 2.725 0.550 2.885 1.575 ;
        RECT 0.365 1.575 3.970 1.785 ;
        RECT 3.745 0.550 3.905 1.575 ;
        RECT 0.685 3.580 0.845 4.570 ;
        RECT 0.615 3.290 0.845 3.580 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6500 ;
    PORT
      LAYER Metal1 ;
        RECT 2.915 2.415 3.970 2.625 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6500 ;
    PORT
      LAYER Metal1 ;
        RECT 2.405 1.995 3.970 2.205 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6500 ;
    PORT
      LAYER Metal1 ;
        RECT 0.875 1.995 1.930 2.205 ;
    END
  END C
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 4.320 5.280 ;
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
        RECT 0.000 -0.240 4.320 0.240 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 2.625 0.335 4.570 ;
      RECT 1.195 2.625 1.355 4.570 ;
      RECT 0.110 2.415 2.440 2.625 ;
      RECT 2.215 3.580 2.375 4.570 ;
      RECT 2.055 3.290 2.375 3.580 ;
      RECT 1.705 3.045 1.865 4.570 ;
      RECT 2.725 3.045 2.885 4.570 ;
      RECT 3.745 3.045 3.905 4.570 ;
      RECT 1.640 2.835 3.970 3.045 ;
    LAYER Metal2 ;
      RECT 0.620 1.535 0.820 3.580 ;
      RECT 2.060 2.375 2.260 3.580 ;
  END
END NOR3_2

END LIBRARY
