# OAI21_4: written by amplegate.lef from the drawn layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO OAI21_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN OAI21_4 0.000 0.000 ;
  SIZE 5.280 BY 5.040 ;
  SYMMETRY X Y ;
  SITE AmplegateSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.8500 ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 0.860 0.845 1.150 ;
        RECT 0.685 0.550 0.845 0.860 ;
        RECT 1.575 0.860 1.865 1.150 ;
        RECT 1.705 0.550 1.865 0.860 ;
        RECT 2.700 0.860 2.910 1.150 ;
        RECT 2.725 0.550 2.885 0.860 ;
        RECT 2.215 3.045 2.375 4.570 ;
        RECT 2.150 2.835 2.440 3.045 ;
        RECT 3.235 3.045 3.395 4.570 ;
        RECT 4.255 3.045 4.415 4.570 ;
        RECT 3.170 2.835 4.990 3.045 ;
    END
  END Y
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9750 ;
    PORT
      LAYER Metal1 ;
        RECT 0.875 1.995 2.440 2.205 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9750 ;
    PORT
      LAYER Metal1 ;
        RECT 2.915 1.995 4.990 2.205 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9750 ;
    PORT
      LAYER Metal1 ;
        RECT 3.680 2.415 4.990 2.625 ;
    END
  END B1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 3.330 0.335 4.800 ;
        RECT 1.195 3.330 1.355 4.800 ;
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
        RECT 3.745 0.240 3.905 1.270 ;
        RECT 4.765 0.240 4.925 1.270 ;
        RECT 0.000 -0.240 5.280 0.240 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.550 0.335 1.575 ;
      RECT 1.195 0.550 1.355 1.575 ;
      RECT 2.215 0.550 2.375 1.575 ;
      RECT 3.235 0.550 3.395 1.575 ;
      RECT 0.110 1.575 4.480 1.785 ;
      RECT 4.255 0.550 4.415 1.575 ;
      RECT 0.685 2.625 0.845 4.570 ;
      RECT 1.705 2.625 1.865 4.570 ;
      RECT 2.725 2.625 2.885 4.570 ;
      RECT 0.620 2.415 2.950 2.625 ;
    LAYER Metal2 ;
      RECT 0.620 0.860 0.820 2.840 ;
      RECT 1.580 0.860 1.780 2.840 ;
      RECT 0.620 3.040 0.820 3.085 ;
      RECT 1.580 3.040 1.780 3.085 ;
      RECT 0.365 2.840 2.705 3.040 ;
      RECT 2.905 2.840 3.460 3.040 ;
      RECT 2.705 0.860 2.905 3.085 ;
  END
END OAI21_4

END LIBRARY
