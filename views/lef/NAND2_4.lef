# NAND2_4: written by amplegate.lef from the drawn layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO NAND2_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN NAND2_4 0.000 0.000 ;
  SIZE 3.840 BY 5.040 ;
  SYMMETRY X Y ;
  SITE AmplegateSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.4300 ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 0.860 2.375 1.150 ;
        RECT 2.215 0.550 2.375 0.860 ;
        RECT 0.685 3.045 0.845 4.570 ;
        RECT 1.705 3.045 1.865 4.570 ;
        RECT 2.725 3.045 2.885 4.570 ;
        RECT 0.620 2.835 3.460 3.045 ;
        RECT 3.235 0.550 3.395 2.835 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9750 ;
    PORT
      LAYER Metal1 ;
        RECT 0.875 2.415 2.950 2.625 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9750 ;
    PORT
      LAYER Metal1 ;
        RECT 0.345 2.415 0.655 2.625 ;
        RECT 0.110 2.415 0.135 2.625 ;
        RECT 0.135 1.955 0.345 2.665 ;
    END
  END B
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
        RECT 0.000 -0.240 3.840 0.240 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.685 0.550 0.845 1.995 ;
      RECT 1.705 0.550 1.865 1.995 ;
      RECT 0.620 1.995 2.950 2.205 ;
      RECT 2.725 0.550 2.885 1.995 ;
    LAYER Metal2 ;
      RECT 2.060 0.860 2.260 3.085 ;
  END
END NAND2_4

END LIBRARY
