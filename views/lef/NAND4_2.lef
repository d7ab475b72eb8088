# NAND4_2: written by amplegate.lef from the drawn layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO NAND4_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN NAND4_2 0.000 0.000 ;
  SIZE 5.280 BY 5.040 ;
  SYMMETRY X Y ;
  SITE AmplegateSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.6600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 0.860 0.845 1.150 ;
        RECT 0.685 0.550 0.845 0.860 ;
        RECT 0.615 3.290 0.685 3.580 ;
        RECT 0.685 3.045 0.845 4.570 ;
        RECT 1.705 3.045 1.865 4.570 ;
        RECT 3.235 3.045 3.395 4.570 ;
        RECT 4.255 3.045 4.415 4.570 ;
        RECT 0.620 2.835 4.480 3.045 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6500 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 2.625 0.345 3.085 ;
        RECT 0.110 2.415 1.420 2.625 ;
        RECT 0.135 2.375 0.345 2.415 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6500 ;
    PORT
      LAYER Metal1 ;
        RECT 1.895 2.415 2.950 2.625 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6500 ;
    PORT
      LAYER Metal1 ;
        RECT 3.425 2.415 4.990 2.625 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6500 ;
    PORT
      LAYER Metal1 ;
        RECT 3.680 1.995 4.990 2.205 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 3.330 0.335 4.800 ;
        RECT 1.195 3.330 1.355 4.800 ;
        RECT 2.215 3.330 2.375 4.800 ;
        RECT 2.725 3.330 2.885 4.800 ;
        RECT 3.745 3.330 3.905 4.800 ;
        RECT 0.000 4.800 5.280 5.280 ;
        RECT 4.765 3.330 4.925 4.800 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 4.255 0.240 4.415 1.270 ;
        RECT 0.000 -0.240 5.280 0.240 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.575 0.860 1.865 1.150 ;
      RECT 1.705 0.550 1.865 0.860 ;
      RECT 3.210 0.860 3.420 1.150 ;
      RECT 3.235 0.550 3.395 0.860 ;
      RECT 0.175 0.550 0.335 1.575 ;
      RECT 1.195 0.550 1.355 1.575 ;
      RECT 0.110 1.575 2.440 1.785 ;
      RECT 2.215 0.550 2.375 1.575 ;
      RECT 2.725 0.550 2.885 1.575 ;
      RECT 3.745 0.550 3.905 1.575 ;
      RECT 2.660 1.575 4.990 1.785 ;
      RECT 4.765 0.550 4.925 1.575 ;
      RECT 1.385 1.995 3.460 2.205 ;
    LAYER Metal2 ;
      RECT 1.580 0.860 1.780 2.245 ;
      RECT 3.215 0.860 3.415 2.245 ;
      RECT 0.620 0.860 0.820 3.580 ;
  END
END NAND4_2

END LIBRARY
